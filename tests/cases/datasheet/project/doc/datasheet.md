# Demo datasheet

The demo macro is described here.

## Results

<!-- results table: begin -->
an old table
<!-- results table: end -->

Text after the table.
