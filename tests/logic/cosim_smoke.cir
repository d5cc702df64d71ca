sar_digital d_cosim smoke test

.param vdd=1.8
.lib ../../spice/logic_timing.lib tt
.include ../../spice/sar_digital.spice

* SUPPLY AND PINS
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vtrim trim_mode 0 0

* INPUT IN LSB
* Three conversions share one run, because a second tran in the same ngspice process
* starts the library with stale output state and reads wrong codes.
vinput input 0 pwl(0 460.8 540n 460.8 541n -460.8 1040n -460.8 1041n 0.1)

* BEHAVIOURAL DAC AND COMPARATOR
* The starting states of both sides cancel, so the top-plate difference is the
* input plus the weighted plate differences.
bdiff diff 0 v = v(input) + (128*(v(dac_n0)-v(dac_p0)) + 128*(v(dac_n1)-v(dac_p1)) +
+ 64*(v(dac_n2)-v(dac_p2)) + 64*(v(dac_n3)-v(dac_p3)) + 32*(v(dac_n4)-v(dac_p4)) +
+ 32*(v(dac_n5)-v(dac_p5)) + 16*(v(dac_n6)-v(dac_p6)) + 16*(v(dac_n7)-v(dac_p7)) +
+ 8*(v(dac_n8)-v(dac_p8)) + 8*(v(dac_n9)-v(dac_p9)) + 4*(v(dac_n10)-v(dac_p10)) +
+ 4*(v(dac_n11)-v(dac_p11)) + 2*(v(dac_n12)-v(dac_p12)) + 2*(v(dac_n13)-v(dac_p13)) +
+ 1*(v(dac_n14)-v(dac_p14)) + 1*(v(dac_n15)-v(dac_p15)) + 1*(v(dac_n16)-v(dac_p16)))/{vdd}
bcomp comp 0 v = {vdd}/2*(1+tanh(20*v(diff)))

xlogic clk rst_n trim_mode comp sample conv_en_b dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7
+ dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_n0 dac_n1 dac_n2 dac_n3
+ dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13 dac_n14 dac_n15 dac_n16
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid vdd 0 sar_digital

.control
set num_threads=1
option noinit
tran 0.1n 1600n
let expects = vector(3)
let expects[0] = 972
let expects[1] = 51
let expects[2] = 512
let run = 0
while run lt 3
  let expect = expects[run]
  let start = 46.875e-9 + run*500e-9

  * Code in cycle 15
  let code = 0
  let weight = 1
  let bit = 0
  while bit lt 10
    let level = -1
    meas tran level find v(data$&bit) at=$&start+484e-9
    if level gt 0.9
      let code = code + weight
    end
    let weight = weight * 2
    let bit = bit + 1
  end

  * Strobe and tracking window
  let valid_before = -1
  let valid_during = -1
  let valid_after = -1
  let sample_track = -1
  let sample_hold = -1
  meas tran valid_before find v(valid) at=$&start+453e-9
  meas tran valid_during find v(valid) at=$&start+484e-9
  meas tran valid_after find v(valid) at=$&start+515e-9
  meas tran sample_track find v(sample) at=$&start+140e-9
  meas tran sample_hold find v(sample) at=$&start+172e-9
  let strobe_ok = (valid_before lt 0.1) and (valid_before ge 0) and (valid_during gt 1.7) and (valid_after lt 0.1) and (valid_after ge 0)
  let sample_ok = (sample_track gt 1.7) and (sample_hold lt 0.1) and (sample_hold ge 0)
  if (code eq expect) and strobe_ok and sample_ok
    echo smoke conversion $&run code $&code pass
  else
    echo smoke conversion $&run code $&code expected $&expect strobe $&strobe_ok sample $&sample_ok fail
  end
  let run = run + 1
end
.endc

.end
