# Datasheet

## Results

No markers here.
