* zapthermo_comparator, schematic (stand-in: the datasheet reads only which netlists a run used)
