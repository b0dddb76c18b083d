# Datasheet

Text before.

<!-- begin of the rows written by doc/datasheet.py -->
old rows
<!-- end of the rows written by doc/datasheet.py -->

Text after.
