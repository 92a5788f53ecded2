xdut vdd vss in out code filter
