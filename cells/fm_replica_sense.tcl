fm::sense_cell fm_replica_sense -legs $fm::sense(replica_legs) -sn_out 1
