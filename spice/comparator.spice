* Saturation comparator, drawn cell
.subckt comparator inp inn out en vbn vbp vcn vcp vdd vss

* The stages stay a schematic leaf of their own, so that the offset benches can hold them and
* keep the specification's mismatch run on the schematic once this cell is drawn.
xstages inp inn out en vbn vbp vcn vcp vdd vss comparator_stages
.ends
