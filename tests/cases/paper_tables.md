# Analysis of Thermal Noise and the Effect of Parasitics in the Charge-Pump Integrator

## III. FIRST SECTION

### IV. SECOND SECTION

Text before the first table.

TABLE I  
FIRST TABLE CAPTION.

	CP/Calc.	CP/Sim.	Conv/Calc.	Conv/Sim.
$V_{N, in}^2 (dBV)$	-101.5	-102.25	-103	-104.75

## V. THIRD SECTION

### A. First subsection

TABLE II  
SECOND TABLE CAPTION.

$C_{p,bp}$	2%	4%	8%
$V_{N,in}^2 (dBV)$	-99.5	-98	-97.125

### B. Second subsection
