# Transfer gate too small

With 16 + 16 fins the transfer gate left 9.7 mV (tt) and 41 mV (ss) of a 0.5 V step after 170 ps. The PMOS limits the conductance for steps from vs near vdd.

Fix: 22 NMOS and 28 PMOS fins, which leave 0.67 mV at tt. At ss the residual of a full 0.5 V acquisition step is still 10.7 mV. Near lock the steps are millivolts, so this affects acquisition only, and it is listed as open because a larger gate would double the hold droop at 125 C.
