# Ipd matching, second attempt: larger pair and loads, parked clamp

This attempt kept the resistor-fed tail and the lag capacitor of the first attempt and went after the offset that remained, which came from the pair and its load.

## What was changed

- The input pair is 512 fins at 80n.
- The load mirror (Nampd, Nampl) is two stacks of 16 devices of 24 fins at 80n instead of 8, and Nsource is 16 devices of 58 fins, so it keeps the load's current density.
- The lag capacitor is 2 pF, which puts its zero near 0.8 MHz.
- The reservoir clamp has a switch at each supply, and its inner ends are parked once the fast start is over (see the note on the reference and drift at ss). Noffipd is 160n long.

## Result

Side runs as in the first attempt (Csc as its mean resistor, seeds 1 to 20):

| Corner | sigma(Ipd)/Ipd | Ratio sigma | Reference sigma | Offset of x, sigma | Worst seed | Run folder |
|---|---|---|---|---|---|---|
| tt | 1.47% | 1.23% | 0.53% | 1.89 mV | seed 3, 1.0392 of the mean | `build/bias-match/q-a2b-tt` |
| ss | 1.06% | 0.91% | 0.53% | 1.81 mV | seed 3, 1.0274 of the mean | `build/bias-match/q-a2b-ss` |

The reference now contributes about 0.5% and the rest is the ratio of the bias's sink stack to the detector's stack. Because `with_mismatch` draws its offsets in file order, a change in the number of bias devices also changes the detector's draws, so the ratio sigma moves between attempts by about 0.2% with no change to either stack.

The bias deck at tt failed (`build/bias-match/a2-bias-tt`). Ipd settled to 1% after 947.9 ns, drifted by +0.536% from 1.0 to 1.1 us, and the mirror ratio was -1.718% off. A run of the same deck that saved the waveforms (`build/bias-match/wave`) shows the clamp leaving x at 354.87 mV instead of 350 mV, then x falling to 346.1 mV at 0.45 us and coming back to 350.1 mV only at 0.9 us, while vgate went from 324.9 mV down to 306.4 mV and back to 310.1 mV. The deck was not run at ss or ff.

## Cause

With the zero at 0.8 MHz the loop's phase margin is small and the slow mode rings. The supply switches of the clamp also moved its level by about 5 mV, which started that ringing at every enable.
