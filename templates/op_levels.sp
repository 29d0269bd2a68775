SHARQ operating point of {cell} at every vector ({corner})
{models}
.param vdd={vdd}
vdd VDD 0 {vdd}
vss VSS 0 0
vdummy sharq_dummy 0 0
{sources}
* cell under test
{cell_lines}
.control
set num_threads=1
{vectors}
.endc
.end
