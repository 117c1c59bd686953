Model settled on a false resting point
======================================

The first fit of the model read −119.3 dBc of THD at tt against the transistors' −102.5 dBc.
The output stage's current was a cubic in X, fitted over ±40 mV, and the model's start from
0 V settled with X at 3.53 V, where the cubic again delivers the load current with a
different slope. The loop was stable there and the output sat at 1.5 V, so only the
distortion showed it.

Fix: the polynomial holds within uspan (the fit's range) of vg0 and goes on along its
tangent beyond, so the current is monotonic in X and has one resting point. The model then
read −102.37 dBc.
