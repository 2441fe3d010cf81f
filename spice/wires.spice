* Estimated wire loads

* The drawn slice runs extracted in the even column of every bit, so only the
* odd columns keep loads here. Bitline and wordline values follow the extracted
* slice (9.6 fF on each bitline, 0.78 fF of wordline a cell); CTRL and control
* lines are metal1 at about 0.17 fF/um.

* bitlines of an odd column, as the drawn slice's
.subckt bitline_wire BL BLB
cbl BL 0 9.6f
cblb BLB 0 9.6f
.ends bitline_wire

* wordline across the eight odd columns
.subckt wordline_wire WL
cwl WL 0 6.2f
.ends wordline_wire

* CTRL across 16 columns between the rows of a pair, 25 um
.subckt ctrl_wire CTRL
cctrl CTRL 0 4.5f
.ends ctrl_wire

* control line along the eight bits, 50 um
.subckt control_wire LINE
cline LINE 0 8.5f
.ends control_wire
