# Tuning gain at ss was 0.6 of tt

The sink ran near triode at ss (vbot 0.15 V), and the gain scaled with rscale while the reference was the pure bias current, which follows temperature over resistance.

Fix: stronger ring inverters (vbot 0.26 V at ss), a sink three times wider, and most of the reference through a resistor from vdd. Kvco/f at ss is now 0.87 of tt, and ff 1.09. The cost is supply pushing of about 1.6 % for 10 mV.
