# Slow start with the large reservoir

With a 20 pF reservoir filled by Csc alone and the ipd filter below 1 MHz, x took about 540 ns to reach vdd/2 and ipd was still 20 mV low (0.29 V against 0.31 V) at 1.2 us (side run at tt). A clamp of x to vdd/2 then left x 3 mV high, and the step in the amplifier input at its release set the loop ringing, so ipd was 1 mV off when the filter bypass opened.

Fix: two timers run from en. For about 0.25 us (pre) a 2.5 k divider clamps x to vdd/2 and both amplifier inputs see vmid, so vg sits at its balance and Nsource already passes close to the final current. For about 0.5 us (fast) a switch bypasses the filter resistor, so ipd follows vgate.
