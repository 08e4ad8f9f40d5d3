# Hold value off centre

With the corrector disabled the control node sat 17 to 24 mV below its mid value, because the uncorrected duty error steered the pair and the output-stage imbalance flowed into a 171 k divider.

Fix: a 48-fin hold switch and a 30 k / 40 k divider.
