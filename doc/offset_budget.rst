Comparator offset budget
========================

The comparator's offset is split into its three stages by planting a known gate shift in
one device of each stage's pair (M1a and M1b together for the input pair, M5 for the
inverter pair, M13 for the output latch) on a copy of the schematic netlist, and reading
the trip point by the same slow ramps that the trim bench uses. The shift of the trip
point against the planted shift gives the gain ahead of that stage. Each stage's own sigma
is the budget's figure (Demitra architecture, Budgets), so the referred column is that
figure divided by the measured gain.

The figures below come from ``make offset-budget`` on the schematic of the drawn
comparator (two fingers a side in the input pair, no wire estimates), nominal devices, at
trim code 0.

.. list-table::
   :header-rows: 1

   * - Stage
     - Planted
     - Corner
     - Trip point shift
     - Gain ahead
     - Own sigma
     - Referred sigma
   * - Input pair
     - 10 mV
     - tt / ss_cold / ff_hot
     - -9.975 mV at each
     - 1.00
     - 4.9 mV
     - 4.89 mV
   * - Inverter pair
     - 50 mV
     - tt / ss_cold / ff_hot
     - 4.925 / 4.350 / 4.600 mV
     - 10.2 / 11.5 / 10.9
     - 12 mV
     - 1.18 / 1.04 / 1.10 mV
   * - Output latch
     - 200 mV
     - tt / ss_cold / ff_hot
     - -0.975 / -0.675 / -1.100 mV
     - 205 / 296 / 182
     - 20 mV
     - 0.10 / 0.07 / 0.11 mV

The total is 5.0 mV at every corner, against 5.8 mV in the plan. The input pair carries
almost all of it. The plan took a gain of about 4 ahead of the inverter pair, assuming the
inverters switch while dip is still high. In fact dip has fallen to 0.37 V at tt (0.18 V
at ss_cold, 0.53 V at ff_hot) when dip_bar crosses vdd/2, so the input pair integrates
until it is close to triode and the gain ahead of the inverters is 10 to 12. The input
pair's first row, the known 10 mV plant read back as 9.975 mV, checks the method to half
a fine ramp step.

The untrimmed offset that the trim bench measures on 16 samples (offset_untrimmed, sigma)
is smaller than 5 mV, because the budget's own sigma for the input pair uses the plan's
shape factor. The measured figure is in the README's results table.
