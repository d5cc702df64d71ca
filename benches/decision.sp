decision time at trim codes +31 and -31, 1 mV either side of the trip point

.include benches/comparator_fixture.spice

* va is the differential input of cycles 2 and 4, vb that of cycles 1, 3 and 5
.param va=0 vb=0 sign_level=1 period=31.25n

* SUPPLY AND CLOCK
* clk starts high (reset) and falls at the middle of every period.
vsupply vdd 0 {vdd}
vclock clk_drv 0 pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* INPUTS
* Each step is taken just after the clk rise, 7 time constants of 200 ohm and Ct before the next evaluation.
vinp inp_drv 0 pwl(0 {vcm+vb/2} {period+0.2n} {vcm+vb/2} {period+0.3n} {vcm+va/2}
+ {2*period+0.2n} {vcm+va/2} {2*period+0.3n} {vcm+vb/2}
+ {3*period+0.2n} {vcm+vb/2} {3*period+0.3n} {vcm+va/2}
+ {4*period+0.2n} {vcm+va/2} {4*period+0.3n} {vcm+vb/2})
vinn inn_drv 0 pwl(0 {vcm-vb/2} {period+0.2n} {vcm-vb/2} {period+0.3n} {vcm-va/2}
+ {2*period+0.2n} {vcm-va/2} {2*period+0.3n} {vcm-vb/2}
+ {3*period+0.2n} {vcm-vb/2} {3*period+0.3n} {vcm-va/2}
+ {4*period+0.2n} {vcm-va/2} {4*period+0.3n} {vcm-vb/2})

* TRIM PINS
* Magnitude 31 on both codes, so only the sign moves.
vsign sign_drv 0 {sign_level*vdd}
rsign sign_drv sign 1k
vmag mag_drv 0 {vdd}
rmag4 mag_drv mag4 1k
rmag3 mag_drv mag3 1k
rmag2 mag_drv mag2 1k
rmag1 mag_drv mag1 1k
rmag0 mag_drv mag0 1k

x inp_drv inn_drv clk_drv comp sign mag4 mag3 mag2 mag1 mag0 vdd 0 comparator_fixture

.control
set num_threads=1
* A 1 mV overdrive needs the trip point to well under 1 mV: coarser steps move it.
option reltol=1e-5
save v(comp) v(x.clk) v(vdd)
set failed = 0
set worst = 0

* Trip point by bisection over +-150 mV, 13 halvings to 0.04 mV. Every trial holds
* its input for three cycles and reads the decision latched at the end of the third.
foreach sign_bit 1 0
  alterparam sign_level = $sign_bit
  set code = +31
  set trip_name = trip_plus31_mv
  set up_name = t_up_plus31_ns
  set down_name = t_down_plus31_ns
  if $sign_bit = 0
    set code = -31
    set trip_name = trip_minus31_mv
    set up_name = t_up_minus31_ns
    set down_name = t_down_minus31_ns
  end

  set low = -0.15
  set high = 0.15
  foreach end_point 0 1
    if $end_point = 0
      alterparam va = $low
      alterparam vb = $low
    else
      alterparam va = $high
      alterparam vb = $high
    end
    reset
    tran 20p 93.75n 0 20p
    let half = v(vdd)[0] / 2
    set half = "$&half"
    let decision = v(comp)[length(v(comp)) - 1]
    set decision = "$&decision"
    if $end_point = 0
      if $decision > $half
        echo "error: code $code already trips at -150 mV"
        set failed = 1
      end
    else
      if $decision < $half
        echo "error: code $code never trips up to +150 mV"
        set failed = 1
      end
    end
    destroy all
  end

  repeat 13
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam va = $middle
    alterparam vb = $middle
    reset
    tran 20p 93.75n 0 20p
    let decision = v(comp)[length(v(comp)) - 1]
    set decision = "$&decision"
    if $decision > $half
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end

  let trip = ($low + $high) / 2
  let trip_mv = trip * 1000
  echo "$trip_name = $&trip_mv"

* Decision run, below and above the trip point in turn (B A B A B). Cycle 4 must
* raise comp and cycle 5 must drop it, each from the opposite state.
  let above = trip + 1m
  let below = trip - 1m
  set above = "$&above"
  set below = "$&below"
  alterparam va = $above
  alterparam vb = $below
  reset
  tran 20p 156.25n 0 20p

  let t_up = -1
  let t_down = -1
  * -1 marks a measure that did not run, since a low comp can read a few nV below ground.
  let state2 = -1
  let state3 = -1
  let state4 = -1
  let state5 = -1
  meas tran state2 find v(comp) at=62.4n
  meas tran state3 find v(comp) at=93.6n
  meas tran state4 find v(comp) at=124.9n
  meas tran state5 find v(comp) at=156.1n
  meas tran t_up trig v(x.clk) val=$half fall=4 targ v(comp) val=$half td=109.3n rise=1
  meas tran t_down trig v(x.clk) val=$half fall=5 targ v(comp) val=$half td=140.6n fall=1

  if state2 < $half or state3 > $half or state4 < $half or state5 > $half or state2 < -0.5 or state3 < -0.5 or state4 < -0.5 or state5 < -0.5
    echo "error: code $code, comp did not follow the input (cycles 2 to 5: $&state2 $&state3 $&state4 $&state5 V)"
    set failed = 1
  end
  if t_up <= 0 or t_down <= 0
    echo "error: code $code, a decision edge was not measured"
    set failed = 1
  end

  let up_ns = t_up * 1e9
  let down_ns = t_down * 1e9
  echo "$up_name = $&up_ns"
  echo "$down_name = $&down_ns"
  set up_ns = "$&up_ns"
  set down_ns = "$&down_ns"
  if $up_ns > $worst
    set worst = $up_ns
  end
  if $down_ns > $worst
    set worst = $down_ns
  end
  destroy all
end

if $failed = 0
  echo "t_decide_ns = $worst"
else
  echo "error: no decision time, see the messages above"
  quit 1
end
.endc
.end
