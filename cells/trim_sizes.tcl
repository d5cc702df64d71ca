# SIZES
# The trim unit may be resized for the extracted Di load. The schematic and the layout
# both take it and the decode sizes from here.
set unit_model nfet_03v3_nvt
set unit_width 0.42
set unit_length 0.5            ;# the native device's shortest gate
set pull_width 0.84            ;# decode pull-ups
set stack_width_high 1.0       ;# decode stacks of bits 3 and 4
set stack_width_low 0.5        ;# decode stacks of bits 0 to 2
set sign_pfet_width 0.84
set sign_nfet_width 0.42
