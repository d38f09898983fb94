* zapthermo_core, extracted (stand-in: the datasheet reads only which netlists a run used)
