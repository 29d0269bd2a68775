SHARQ stuck-open {device} of {cell}: {runs} runs from {start} ({corner})
{models}
.param vdd={vdd} {levels}
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
* cell under test, {device} with its source on a private node
{cell_lines}
* load
{load_lines}
* graded time step
{grid}{initial}
* Damp the trapezoidal rule slightly. Undamped, it stops with "Timestep too small" on a
* floating output with microsecond steps, and Gear's method converges at first order only.
.option xmu=0.45
.control
set num_threads=1
{blocks}
.endc
.end
