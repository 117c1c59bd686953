# a live circuit: vout within 10 mv of the 1.5 v reference and the tail within half of its
# 166 ua design value; the decks supply, noise and openloop carry the same numbers
VOUT_WINDOW = 0.01
TAIL_RANGE = (83e-6, 249e-6)
