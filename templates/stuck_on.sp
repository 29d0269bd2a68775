SHARQ stuck-on run of {cell}, {fault}, at every vector ({corner})
{models}
* the cell alone on vdd_cell, so that its current is the cell's supply current
vdd_cell VDD 0 {vdd}
vss VSS 0 0
{sources}
* cell under test
{cell_lines}
.control
set num_threads=1
{vectors}
.endc
.end
