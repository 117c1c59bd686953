The divider's fb tap shorted to ref
===================================

With R_G's bottom bar drawn 91.49 um long (the divider_swapped_digits fault), LVS of
fb_divider found ref and fb on one net. layout/divider.py places the fb tap where the two
legs' wiring cancels in the gain, and the much longer bar moved that point to the left end
of the fb track. The metal2 line that runs from the tap to the sense switch then crossed
the ref lead, which rises on metal2 through the same track.

Fix: the tap is held right of the ref lead by the wide metal space. Where the balance
would need it further left, the script says so and keeps the tap at that limit, which
leaves a small wiring error in the gain instead of a short.
