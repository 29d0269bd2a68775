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
* Gear's method, because the trapezoidal rule rings about a slow leakage ramp and the last
* crossing of a level can then fall on a ring. Tight tolerances, because a net that charge
* sharing leaves a few millivolts short of a level crosses it at a time those millivolts set.
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
set num_threads=1
{blocks}
.endc
.end
