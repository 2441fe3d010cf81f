* Macro levels of the pattern, read and power benches

.include spice/wires.spice
.include spice/pair.spice
.include spice/column.spice
.include spice/column_slice.spice
.include spice/bit.spice
.include spice/control.spice
.include spice/row_periphery.spice
.include spice/purl_pair.spice

