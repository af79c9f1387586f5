* test case: stands for a schematic
