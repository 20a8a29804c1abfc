* a cell whose well, ring and substrate are its ports
.subckt wells_cell W R S
C1 W R 1f
C2 R S 1f
.ends wells_cell
