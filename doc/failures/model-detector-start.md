# Detector current doubled in the model bench's timing runs

The model bench read C1 as 109.7 fF at tt from full discharges (133.5 fF at ss), against the 200 fF drawn, and the model's bandwidth came out twice its aim (25.56 MHz at tt), while the transistor loop answered a reference step about half as fast as the model (step_error_pct 39.95). A side run of the bench's N = 16 timing deck with the detector's current brought out through a 0 V source showed 65 to 69 uA leaving vs in the window, against the 35.0 uA that the bias run measured with vs held at the same voltage, and ipd at 0.347 V against the bias run's 0.310 V.

Cause: the timing runs start with uic from the bias run's node voltages. The OSDI transistors start with no charge, so in the first 100 ps the detector's sink stack (16 devices of 1024 fins) charged its channels through its own 6 pF of gate capacitance and lifted the ipd node by 37 mV. That node sits behind the 150 kohm filter, whose time constant is about a microsecond, so the lift lasted for the whole 16 ns run and the window current doubled. Setting the stack's inner nodes with `.ic` did not help, because the OSDI devices do not take their charge from it. The transistor loop bench was not affected: it starts the same way but holds its bias nodes for 8 ns.

Fix: every timing run holds ipd and the filter's input at their settled values through 10 ohm switches until 2 ns, then lets them go. In the same deck at tt the window current is then 35.7 uA at vs = 0.68 V, falling to 31.2 uA at 0.19 V, with C1 near 195 fF.
