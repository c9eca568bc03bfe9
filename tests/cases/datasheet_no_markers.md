# Datasheet

Text without the marker lines.
