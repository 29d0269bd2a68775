SHARQ strike on {node} ({polarity}) of {cell} at {vector} ({corner})
{models}
.param vdd={vdd} i0=0
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
* cell under test
{cell_lines}
* inverter chain of sg13g2_inv_1 and its load
{chain_lines}
* double-exponential strike
istrike {strike_from} {strike_to} {exp_source}
.control
set num_threads=1
let k = 0
foreach charge_i0 {i0_list}
  alterparam i0 = $charge_i0
  reset
{stop_line}  tran 1p {tstop} 0 {tmax}
  echo
  meas tran vext_$&k {extreme} v({chain_out}) from={ts} to={window_end}
{tail_measure}  let sentinel_$&k = v(VDD)[length(time) - 1]
  let tend_$&k = time[length(time) - 1]
  print sentinel_$&k tend_$&k
  delete all
  let k = k + 1
end
.endc
.end
