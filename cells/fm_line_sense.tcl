# The MLOFF delay line's sense amplifier: the word's, with its sense node
# brought out on metal3, which the EN_B gate reads as MLOFF_B.
fm::sense_cell fm_line_sense -sn_out 1
