# A datasheet with a figures block

Hand-written text before the block stays.

<!-- results:begin -->
an old table
<!-- results:end -->

Hand-written text after the block stays.
