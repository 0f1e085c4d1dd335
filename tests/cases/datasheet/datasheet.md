# Datasheet

Text before, kept as it is.  

## Results

<!-- generated: rows begin (scripts/fundax/datasheet.py from no run yet) -->
Generated after the next signoff run
<!-- generated: rows end -->

Prose between	with a tab.

<!-- generated: power begin (scripts/fundax/datasheet.py from no run yet) -->
Generated after the next signoff run
<!-- generated: power end -->

<!-- generated: area begin (scripts/fundax/datasheet.py from no run yet) -->
Generated after the next signoff run
<!-- generated: area end -->
Last line without a newline