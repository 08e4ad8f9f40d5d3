# Operating point singular at held nodes

The loop bench starts from an operating point with vc, vs, the bias's slow nodes and one ring phase held by `.ic`. At tt the first decks stopped with a singular matrix at the thermal node of a device whose two ends were both held at one voltage: `xmssf.ntransfer_n#t` with vs and vc held together, `xpd.nprecharge#t` with vs held at vdd, the ring's output buffers with p1 held at vdd, and `xbias.nfast_na#t` and `xbias.nxin_run#t` when every quiet bias node was held, rails and switch pairs included (hand runs in `build/loop/tt`).

Fix: vs is held 2 mV off vc or off vdd, the ring kick is held 50 mV inside the rails, and of the bias only the reservoir x and the filtered Ipd gate are held. With the behavioural ring and divider the operating point then converges. With every block on transistors it still fails at tt, without a singular node, after gmin and source stepping, which is open.
