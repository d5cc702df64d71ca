# Demitra

Demitra is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for the baseband of a
low-power radio receiver. Full scale is ±1.2 V differential around a 0.9 V common mode, so
one LSB is 2.34 mV, and it runs from 1.62 to 1.98 V over -40 to 85 °C with a 1.2 V reference
and a 32 MHz clock. Each input is sampled on the top plate of its own binary-weighted MIM
array through a bootstrapped switch, and ten decisions of a three-stage dynamic latch resolve
ten bits in 16 clock cycles. The latch's offset is trimmed on the tester to within 2 mV by MOS
capacitors switched onto one of its Di nodes, and every figure below is taken with that trim
array in place and measured by slow transient ramps.

```
             vref           vdd  vss              trim_sign trim_mag[4:0]
              |              |    |                       |
vinp --> bootstrap_switch --> topp ---+---> inp                    |
              ^                       |                   v
            sample          cdac P <- 17 dac_driver   comparator + trim_array --> SR latch --> comp
                                      ^ dac_p[16:0]       ^ compclk = NOR(clk, conv_en_b)     |
vinn --> bootstrap_switch --> topn ---+---> inn                                               v
                            cdac N <- 17 dac_driver <- dac_n[16:0] <----------------- sar_logic
                                                                   clk, rst_n, trim_mode ->  |
                                                                            data[9:0], valid <+
```

## Blocks

| Block | Source | Form |
|---|---|---|
| comparator | cells/comparator.sch, typed by cells/comparator.tcl | xschem leaf |
| trim_array | cells/trim_array.sch, typed by cells/trim_array.tcl | xschem leaf |
| bootstrap_switch | cells/bootstrap_switch.sch | xschem leaf |
| dac_driver | cells/dac_driver.sch | xschem leaf, sized by a parameter |
| cdac_unit | cells/cdac_unit.sch | xschem leaf, one 3 µm × 3 µm cap_mim_m3_1 |
| vref_decap | cells/vref_decap.sch | xschem leaf |
| cdac | spice/cdac.spice, typed by spice/cdac.tcl | 511 unit instances a side |
| adc_core | spice/adc_core.spice | hand-written SPICE, kit nand2 SR latch and nor2 |
| sar_logic | rtl/sar_logic.sv | SystemVerilog, run through d_cosim (rtl/sar_cosim.sv) |
| trim procedure | trim/trim.tcl | Tcl, with a comparator tester and a converter tester |

Files typed by a script say so in their first lines and are committed beside the script.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode |
| vref | in | 1.2 V reference |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 32 MHz, one conversion every 16 cycles |
| rst_n | in | asynchronous reset, active low |
| trim_mode | in | one comparator decision a cycle on data[0] |
| trim_sign, trim_mag[4:0] | in | signed trim code, -31 to +31 |
| data[9:0] | out | offset-binary code, valid in cycle 15 |
| valid | out | high for one cycle with each new result |

In trim mode a decision made in cycle n is shown on data[0] with valid high in cycle n+1,
so a tester that changes the trim code must discard the decision in flight. Every 16 cycles
the logic takes sample low for one cycle and idles the comparator for two, so that the
bootstrapped switch recharges during a long trim search.

## Results

RESULTS_TABLE

## Use

Two commands set up a fresh machine and run everything. The first builds the netlists and
the logic, trims the converter at tt in trim mode and converts six DC inputs at code
centres, then prints the codes. It takes about six minutes.

    make convert

The second runs the tests of the trim procedure and measurements, the logic's Icarus and
d_cosim tests, the switch stress target, and then the sign-off:

    make test

The project needs `signoff`, the sign-off command installed on the machine, besides
ngspice with d_cosim and vlnggen, xschem, Icarus Verilog and tclsh with tcllib, and the
SKY130 PDK under `PDK_ROOT`. The sign-off run's last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
`signoff/pending`, which lists every row not met and every part not built yet.

## Verification

VERIFICATION_TEXT
