SHARQ leakage power of {cell} at every input state ({corner})
{models}
vdd_cell VDD 0 {vdd}
vss VSS 0 0
* inputs, altered at each state
{sources}
* cell under test
{cell_lines}
.control
set num_threads=1
{states}
.endc
.end
