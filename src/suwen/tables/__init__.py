"""gm/ID tables of the kit's low-voltage devices, swept by ngspice."""
