# Cell: leakage of a disabled cell at the fast corner

The disabled bench first read 160 nA at ff, 1.98 V and 70 C against the stretch limit of 5 nA. It then held EN low from the start, so the cell never converted.

With the bench changed to drop EN after one conversion, and the drain switches decoded open in RESET and with EN low, the same corner read 86 nA. An operating-point listing of every device at the end of that transient showed two paths, each through one pfet of L 0.15 um with its gate at its source:
- the SENSE inverter's pfet (W 2 um), off with VDD across it, 55 nA;
- the drain switch MS2 (W 1 um), off with N4 at VDD on its source, 32 nA. It fed Q2, whose gate N3 floats near 1.7 V in RESET, and N2's reset took the current to VSS.

A DC run of single devices at the same corner gave 32 nA for a pfet_01v8 of W 1 um and L 0.15 um at zero gate drive, against 0.08 pA at L 0.3 um and 0.005 pA at L 0.5 um. The shortest pfet bin of the kit leaks about five orders of magnitude more than the next.

We moved every pfet of L 0.15 um in the cell to L 0.3 um: the SENSE inverter, the N3 and N4 pull-ups, both drain switches, Q5's diode switch and the pfet half of the bank's transmission gate. The disabled bench then read 0.21 nA at the fast corner. The pull-ups and drain switches no longer leak into N3 and N4 while they float in TRANSFER, which at 70 C had been about 30 nA into 249 fF.

On the extracted cell the disabled bench reads 0.20 nA at the fast corner. A device listing at the end of that transient shows no device of the cell above 40 pA, so what remains is subthreshold and junction leakage spread over the off devices of the decode, the switches and the Schmitt trigger.
