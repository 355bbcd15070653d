"""The simulation layer: ngspice runs, netlist merging, benches and their measurements."""
