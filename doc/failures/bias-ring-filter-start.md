# Slow start with the ring filter on vn

The first cut of the ring current filter hung Civco (10 pF) on vn itself through the bypass switch, with the beta multiplier drawn 16 times larger to charge it. The bias deck at ss then missed its drift check: Ipd moved by -0.1188 % from 1.0 to 1.1 us, against -0.0982 % for the bias without the filter and a limit of 0.1 % (`build/jitter/bias-ss`, `build/jitter/bias0-ss`). ivco took 189 ns to reach 90 % of its final current, where it had taken under 1 ns. With Civco at 5 pF the drift was still -0.1027 % (`build/jitter/bias5-ss`).

Cause: under a large capacitor the beta multiplier's own loop settles slowly near its operating point. A side run of the beta multiplier, start-up and filter alone at ss put ivco within 1 % only after 300 ns (`build/jitter/kick-ss`). vn also sets the tail of the amplifier that holds x, so that amplifier was still moving when the reservoir clamp opened, and Ipd settled later. The 4-fin bypass switch, about 7 k at ss, added a 70 ns lag of its own.

Fix: a copy of the vn branch (`Nivcop` and `Nivcod`, each the size of its original) drives the filter, so vn carries no more than its own gates and settles as fast as before. The bypass switch has 16 fins. The bias deck at ss then gave a drift of -0.0973 %, a start-up of 67.5 ns and Ipd settled within 1 % at 640 ns (`build/jitter/bias3-ss`).
