SHARQ chain delay behind {cell} ({corner})
{models}
.param vdd={vdd}
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
* cell under test
{cell_lines}
* inverter chain of sg13g2_inv_1 and its load
{chain_lines}
.control
set num_threads=1
tran 1p {tstop} 0 {tmax}
meas tran chain_first trig v({cell_out}) val={half} cross=1 targ v({chain_out}) val={half} cross=1
meas tran chain_second trig v({cell_out}) val={half} cross=2 targ v({chain_out}) val={half} cross=2
meas tran sentinel find v(VDD) at={last}
.endc
.end
