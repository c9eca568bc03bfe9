# Datasheet

Text before the tables.

<!-- datasheet tables: begin -->
old tables
<!-- datasheet tables: end -->

Text after the tables.
