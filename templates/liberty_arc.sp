SHARQ arc {pin} {input_edge} to {output} {output_edge} of {cell} at {state} ({corner})
{models}
vdd VDD 0 {vdd}
vss VSS 0 0
* side inputs
{sources}
* switching input, a straight ramp whose 20% to 80% time is the slew; each point alters it
vin_{pin} {input_net} 0 pwl({first_ramp})
* cell under test
{cell_lines}
* load, altered at each point
cload {output_net} 0 {first_load}
.option method=gear {tolerances}
.control
set num_threads=1
{points}
.endc
.end
