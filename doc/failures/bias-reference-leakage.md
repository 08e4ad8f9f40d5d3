# Reference current high at ss from clamp leakage

At ss the sink stack carried 4.947 uA against the expected 4.572 uA (+8.2%), and Ipd still drifted by -0.165% from 1.0 to 1.1 us (bias deck at ss). At 125 C an off 20n switch leaks about 4.7 nA a fin (pmos_lvt) and 1.8 nA a fin (nmos_lvt) at 0.33 V, so the 96-fin and 48-fin clamp switches on x put about 0.36 uA into the reservoir, which the sink stack then carries.

Two fixes were tried first in side runs at ss and both were dropped. With 80n switches the clamp only brought x to 0.273 V by the end of the fast start, and with 48 and 128 fins (leakage matched) only to 0.308 V, against vdd/2 = 0.3325 V. In both cases the step at the clamp's release left ipd 1.7 mV or more off at 1.15 us. The clamp needs a switch that is strong when on and leaks nothing onto x when off, for instance a series pair whose middle node is held at vmid.

The bias deck at ss gives the same misses after the PMOS stacks were given their header: the reference is 4.949 uA (+8.25%) and the drift from 1.0 to 1.1 us is -0.173%.

Fixed later: each clamp resistor now has a switch at both ends, and once pre falls the inner ends are parked at the far rail, so the off switches on x see their gate beyond their source (see the note on the parked clamp). The bias deck then gives a reference error of +0.642 % and a drift of -0.098 % at ss, +0.661 % and +0.004 % at ff, and -0.076 % and +0.003 % at tt.
