* stands for a schematic netlist: the test reads only its name
