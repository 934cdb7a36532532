Cell-current files for benches/linearity.py, in the form that the sources deck's wrdata writes (index, current in A), each broken in one way: a garbled number (garbled.txt), 66 cells instead of 67 (short.txt), a negative cell current (negative.txt), a cell that is not a number (nan.txt) and an index out of order (index.txt). The script must refuse each.
