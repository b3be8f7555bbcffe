fm::sense_cell fm_ml_sense
