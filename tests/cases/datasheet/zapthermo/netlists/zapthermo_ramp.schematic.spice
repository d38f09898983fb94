* zapthermo_ramp, schematic (stand-in: the datasheet reads only which netlists a run used)
