* test case for doc/plots.py's tests: no circuit; the sweep reads the array's schematic
