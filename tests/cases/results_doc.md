# Doc

Text before.

<!-- results table (all rows) from gen/results.tcl, run of commit 0000000 -->
| old | table |
|---|---|
<!-- end of results table from gen/results.tcl -->

Text between.

<!-- results table (specification rows) from gen/results.tcl, run of commit 0000000 -->
<!-- end of results table from gen/results.tcl -->

Text after.
