* Saturation comparator, drawn cell
.subckt comparator inp inn out en vbn vbp vcn vcp vdd vss

* The stages are a schematic leaf of their own, so that the offset benches can hold them and keep
* the specification's mismatch run on the schematic while every other bench simulates this
* cell's layout.
xstages inp inn out en vbn vbp vcn vcp vdd vss comparator_stages
.ends
