* mixer schematic
