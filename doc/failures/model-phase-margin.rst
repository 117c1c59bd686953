Model showed 13 degrees more phase margin
=========================================

With two poles and the rz zero from the block values, the model's phase margin at tt was
88.4° against the transistors' 75.5°, at the same f_u. The folded cascode's own poles were
missing: rinola_core's transconductance lags 8.4° at 10 MHz.

Fix: the model passes the error voltage through one pole at fp1, set from that lag
(68 MHz at tt). The margin is now 76.7° against 75.5°.
