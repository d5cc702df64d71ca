* Stand-ins with a known input noise for the noise bench: a resistor in series with inp,
* then a noiseless transconductor into a noiseless load. dip_bar follows the clock through
* an RC, so that the bench measures a known integration time.
.param rnoise=100k

.subckt comparator inp inn clk outp outn dip din vdd vss
rseries inp series {rnoise}
gpair vdd dip series inn 1m
rload dip vdd 10k noisy=0
rdelay clk dip_bar 10k noisy=0
cdelay dip_bar vss 100f
rout_p outp vdd 1k noisy=0
rout_n outn vdd 1k noisy=0
.ends

.subckt trim_array dip din sign mag4 mag3 mag2 mag1 mag0 vdd vss
.ends
