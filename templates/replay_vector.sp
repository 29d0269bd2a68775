* SHARQ replay of {cell} at {vector}
.include "{header}"

* Cell and chain stage, cut from the kit netlist
{subckts}

* Strike pulse
.param ts=100p taua=164p taub=50p
{amplitudes}

* Supplies and inputs
vsupply vdd 0 'vdd'
vground vss 0 0
vsweep sweep 0 0
{inputs}

* Cell, inverter chain and load
{instances}

* Strike sources
{strikes}

.control
set num_threads=1

* Measure the operating point
dc vsweep 0 1 1
{levels}

{runs}
.endc
.end
