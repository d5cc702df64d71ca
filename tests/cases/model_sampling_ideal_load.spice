* Stand-ins for the converter's load in the sampling-instant deck: ideal 20 fF units, and
* drivers that switch each bottom plate between vref and vss through 1 mOhm, so that the
* bottom plates hold their levels.
.subckt cdac_unit top bot vss
cunit top bot 20f
.ends

.subckt dac_driver in out vref vdd vss size=1
bdrive drive vss v = v(in) < 0.9 ? v(vref) : 0
rdrive drive out 1m
.ends

.subckt vref_decap vref vss
.ends
