input-referred comparator noise at the start of evaluation, an estimate from .noise

* The noise of a clocked latch is not simulated here. We take the input-referred PSD at
* the operating point where evaluation starts and integrate it over 1/(2 Tint).
* clock_high picks the level before the first edge: 1 for a reset, 0 to stay in evaluation.
.param clock_high=0 hold=1e12 period=31.25n

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clk_drv 0 pulse({clock_high*vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
rclock clk_drv clk 200
xclock_gate clk 0 0 0 vdd vdd compclk sky130_fd_sc_hd__nor2_1

* INPUTS
* vdiff sits between the sampling array and the gate of the inp device, so the noise is
* referred to the comparator input and not to the bench source.
vcommon common 0 {vcm}
rsource_p common array_p 200
rsource_n common array_n 200
xarray_p array_p 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xarray_n array_n 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
vdiff inp array_p dc 0 ac 1
vzero inn array_n dc 0

* COMPARATOR, TRIM AT CODE 0, SR LATCH
xcomparator inp inn compclk outp outn dip din vdd 0 comparator
xtrim dip din 0 0 0 0 0 0 vdd 0 trim_array
xlatch_set outp compb 0 0 vdd vdd comp sky130_fd_sc_hd__nand2_1
xlatch_reset outn comp 0 0 vdd vdd compb sky130_fd_sc_hd__nand2_1
xcapture clk comp 0 0 vdd vdd capture sky130_fd_sc_hd__dfxtp_1
cw_comp comp 0 10f

* DI HOLD
* The inductors pin both Di nodes at vdd in the operating point and are open at the
* noise frequencies. hold is a small series resistance for the noise run and an open
* circuit for the transient.
vhold hold 0 {vdd}
lhold_p dip hold_p 1
lhold_n din hold_n 1
rhold_p hold_p hold {hold}
rhold_n hold_n hold {hold}

.control
set num_threads=1
set failed = 0

* INTEGRATION TIME
* One reset and one evaluation at zero input, Di free. Tint runs from compclk at vdd/2
* to the Di' node at vdd/2, which is where Di has fallen to the inverter's threshold.
alterparam clock_high = 1
alterparam hold = 1e12
reset
save v(compclk) v(xcomparator.dip_bar) v(vdd)
tran 10p 31.25n 0 10p
let half = v(vdd)[0] / 2
set half = "$&half"
let tint = -1
meas tran tint trig v(compclk) val=$half rise=1 targ v(xcomparator.dip_bar) val=$half rise=1
if tint <= 0 or tint > 15.6e-9
  echo "error: Tint was not measured"
  set failed = 1
end
let tint_ns = tint * 1e9
let band = 1 / (2 * tint)
set band = "$&band"
echo "tint_ns = $&tint_ns"
echo "note: Tint is an estimate from a noiseless transient, and the noise figure below is an estimate from .noise"
destroy all

* NOISE
* Default solver, because KLU breaks .noise. The lower limit keeps the flicker noise
* of one conversion and leaves out slower drift, which the trim takes up.
alterparam clock_high = 0
alterparam hold = 1m
reset
op
let dip_op = v(dip)
let di_low = v(vdd) - 1e-3
if dip_op < di_low
  echo "error: Di is not held at vdd in the noise operating point"
  set failed = 1
end
let compclk_op = v(compclk)
if compclk_op < $half
  echo "error: the comparator is not evaluating in the noise operating point"
  set failed = 1
end
noise v(dip, din) vdiff dec 20 100k $band
setplot noise2
let input_noise_mv = inoise_total * 1000
if input_noise_mv <= 0
  echo "error: no input noise was integrated"
  set failed = 1
end

if $failed = 0
  echo "input_noise_mv = $&input_noise_mv"
  echo "note: input_noise_mv is integrated from 100 kHz to 1/(2 Tint), an estimate from .noise"
else
  echo "error: no noise figure, see the messages above"
  quit 1
end
.endc
.end
