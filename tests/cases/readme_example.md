# A README with a results block

Text before the block stays.

<!-- results:begin -->
an old table
<!-- results:end -->

Text after the block stays.
