* REFERENCE BUFFER, BOARD DECOUPLING AND BOND WIRE
.subckt reference_board source pad vss
rbuffer source board 1.5
cboard board decouple 100n
rboard_esr decouple decouple_l 20m
lboard_esl decouple_l vss 0.5n
lbond board bond 2n              ; about 2 mm of 25 um gold wire
rbond bond pad 0.1
.ends reference_board
