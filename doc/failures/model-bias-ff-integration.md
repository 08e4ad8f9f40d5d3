# Model bench's bias run stopped at ff

At ff the model bench's bias run stopped with "Timestep too small" at 2.037 ns, on the falling edge of the detector's single precharge pulse, with steps of at most 80, 40 and 10 ps (trap). The same deck ran without the detector, and it ran with gear integration, so the stop comes from trap integration at the detector's precharge edge, where its latch, window and capture nodes (0.15 fF each) all switch in a few picoseconds. With gear and steps of at most 40 ps it stopped again at 10.04 ns, on the enable edge of the bias's start-up (the same place as the reservoir clamp's old stop).

Fix: the bias run tries trap at 80 and 40 ps steps, then gear at 40 ps and at 10 ps, and says in its output which one ran. This run gives only slow quantities (the presets, the settling of Ipd and the Ipd ramp over 24 reference periods), which the integration method does not move. At ff the last choice runs through. The tolerances are the same in every attempt.
