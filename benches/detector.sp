Yerlin detector testbench: decision offsets of pd_a and pd_b
.include benches/harness.inc

* Supplies
vvmid vmid 0 {vmid}

* Edge timing
* A sawtooth of 1 mV per ps over each carrier cycle sets the edges: tp rises and tn falls at fixed points,
* tn rises skew_a after tp and tp falls skew_b after tn, both from DC sources that the control block moves
* between cycles. Each level is inverted, because a kit inverter of the tap's output size drives the input.
vramp ramp 0 pwl(0 0 416.667p 0.416667) r=0
vskew_a skew_a 0 0
vskew_b skew_b 0 0
btn tn_inverted_level 0 v = {vmid}*(1 - 0.5*(tanh((v(ramp) - 0.1 - v(skew_a))/3m) - tanh((v(ramp) - 0.30833)/3m)))
btp tp_inverted_level 0 v = {vmid}*(1 - 0.5*(tanh((v(ramp) - 0.1)/3m) - tanh((v(ramp) - 0.30833 - v(skew_b))/3m)))
xdrive_n tn_inverted_level tn vmid 0 bench_inverter
xdrive_p tp_inverted_level tp vmid 0 bench_inverter

* Detectors as placed at the top level
xinvert_a_n tn a_n vmid 0 edge_inverter
xinvert_a_d a_n a_d vmid 0 edge_inverter
xinvert_a_p tp a_p vmid 0 edge_inverter
xinvert_a_clk a_p a_clk vmid 0 edge_inverter
xinvert_b_p tp b_p vmid 0 edge_inverter
xinvert_b_pp b_p b_pp vmid 0 edge_inverter
xinvert_b_d b_pp b_d vmid 0 edge_inverter
xinvert_b_n tn b_n vmid 0 edge_inverter
xinvert_b_nn b_n b_nn vmid 0 edge_inverter
xinvert_b_clk b_nn b_clk vmid 0 edge_inverter
xpd_a a_d a_clk pd_a vmid 0 detector_ff
xpd_b b_d b_clk pd_b vmid 0 detector_ff

* Synchroniser inputs
xsync_a pd_a sync_a vmid 0 bench_inverter
xsync_b pd_b sync_b vmid 0 bench_inverter

.tran 5p 8.8n
.save v(pd_a) v(pd_b)
.csparam rail_mid={vmid}

.control
let threshold = rail_mid/2
let period = 416.667p

* Bisect both offsets, one step every two cycles
* Each skew is held for two decisions and the output is read 367 ps after the second, because the
* flip-flop takes about 300 ps from its clock to a settled output at slow_cold. Both searches run together
* from -40 to 40 ps. A skew below the offset returns 1.
let steps = 9
let k = 1
while k le steps + 1
  let at_a = 2*k*period + 50p
  let at_b = 2*k*period + 258p
  stop when time = $&at_a
  stop when time = $&at_b
  let k = k + 1
end
let low_a = -40p
let high_a = 40p
let low_b = -40p
let high_b = 40p
let try_a = 0
let try_b = 0
let k = 1
run
while k le steps + 1
  let q_a = pd_a[length(pd_a) - 1]
  if q_a gt threshold
    let low_a = try_a
  else
    let high_a = try_a
  end
  let try_a = (low_a + high_a)/2
  let volts_a = try_a*1e9
  alter vskew_a dc = $&volts_a
  resume

  let q_b = pd_b[length(pd_b) - 1]
  if q_b gt threshold
    let low_b = try_b
  else
    let high_b = try_b
  end
  let try_b = (low_b + high_b)/2
  let volts_b = try_b*1e9
  alter vskew_b dc = $&volts_b
  resume
  let k = k + 1
end

* Offsets, each as the detector's own D edge minus its clock edge
let pd_a_offset_ps = (low_a + high_a)/2/1p
let pd_b_offset_ps = (low_b + high_b)/2/1p
let offset_mismatch_ps = pd_a_offset_ps - pd_b_offset_ps
let offset_mismatch_abs_ps = abs(offset_mismatch_ps)
echo "pd_a_offset_ps = $&pd_a_offset_ps"
echo "pd_b_offset_ps = $&pd_b_offset_ps"
echo "offset_mismatch_ps = $&offset_mismatch_ps"
echo "offset_mismatch_abs_ps = $&offset_mismatch_abs_ps"

* An offset at the end of the search range means the flip-flop never flipped
let at_limit = 0
if abs(pd_a_offset_ps) gt 39 | abs(pd_b_offset_ps) gt 39
  let at_limit = 1
end
echo "offset_at_limit = $&at_limit"
.endc
.end
