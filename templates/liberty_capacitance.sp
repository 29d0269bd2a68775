SHARQ input capacitance of {pin} of {cell} ({corner})
{models}
vdd VDD 0 {vdd}
vss VSS 0 0
* side inputs, altered at each run
{sources}
* driven pin, a straight ramp of {slew} s from 20% to 80%, altered at each run
vin_{pin} {input_net} 0 pwl({first_ramp})
* cell under test, or the known capacitance of a check
{cell_lines}
* load
{load_lines}
.option method=gear {tolerances}
.control
set num_threads=1
{runs}
.endc
.end
