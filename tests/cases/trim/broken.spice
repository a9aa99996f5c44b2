* deck with an undefined subcircuit
v1 a 0 1
x1 a 0 missing_cell
.end
