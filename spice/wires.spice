* Estimated wire loads

* Each value is metal1 or local interconnect at about 0.17 fF/um with both
* neighbours at minimum spacing, for the lengths of a 16 by 16 array of
* logic-rule cells about 1.3 um by 2.6 um. A drawn block drops its own.

* bitlines, 30 um each
.subckt bitline_wire BL BLB
cbl BL 0 5f
cblb BLB 0 5f
.ends bitline_wire

* data lines between the two legs and the sense amplifier, 12 um
.subckt dataline_wire DL DLB
cdl DL 0 2f
cdlb DLB 0 2f
.ends dataline_wire

* wordline across 16 columns, 25 um
.subckt wordline_wire WL
cwl WL 0 4.5f
.ends wordline_wire

* CTRL across 16 columns between the rows of a pair, 25 um
.subckt ctrl_wire CTRL
cctrl CTRL 0 4.5f
.ends ctrl_wire

* control line along the eight bits, 50 um
.subckt control_wire LINE
cline LINE 0 8.5f
.ends control_wire
