.subckt switch in out vdd vss
C0 vdd well 9.73201f
C1 well out 0.1369f
C2 vss vdd 37.7087f
C3 in out 250a
C4 in well 1.2f
C5 well in 0.3f
.ends
