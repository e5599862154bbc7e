* switch schematic
