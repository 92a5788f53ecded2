xdut vdd vss in out vcm code filter
