"""Edge-by-edge model of the Fundax loop and its linear z-domain view."""
