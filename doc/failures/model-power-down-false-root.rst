Model found a false operating point after the PD pin was added
==============================================================

Once PD scaled the model's stage currents, the model bench at tt stopped in its open-loop
deck: the operating point came out with VOUT at 249.8 V and X at 1318 V, and the gain and
phase measures failed. At the first Newton iteration every node, VDD too, is at 0 V, so PD
reads as half on, and the solver took a new path to a root that the output stage's
polynomial had always had. With X far beyond uspan the tangent in u, the cross term
gou·u·wo and the cubic in wo balanced each other there, because only the terms in u were
bounded.

Fix: the terms in wo go on along their tangents beyond wspan (1.1 V, the edge of the
out_stage grid that they are fitted to), and the cross term is linear in u beyond uspan.
Inside the fitted ranges the current is unchanged. The same deck then rested at VOUT =
1.5002 V with f_u = 14.9 MHz.
