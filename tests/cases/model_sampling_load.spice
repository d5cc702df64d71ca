* Stand-ins for the converter's load in the sampling-instant deck: ideal 20 fF units, and
* drivers that switch each bottom plate between vref and vss through 2 kOhm over their
* size. In track the plates lift by the array's charging current, which moves the held
* value by the slope times sum((C_g/C_total) R_g C_g), 0.61 ns for 10.26 pF in all.
.subckt cdac_unit top bot vss
cunit top bot 20f
.ends

.subckt dac_driver in out vref vdd vss size=1
bdrive drive vss v = v(in) < 0.9 ? v(vref) : 0
rdrive drive out {2k / size}
.ends

.subckt vref_decap vref vss
.ends
