* stands for an extracted netlist: the test reads only its name
