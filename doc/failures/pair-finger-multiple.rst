Pair finger count did not fill its array
========================================

After the degeneration resize the program gave the input pair 92 fingers, a multiple of
four as its constraint asked. The layout script raised "92 fingers do not fill 4 rows of
2-finger groups": the array is four rows of ABBA over BAAB built from 2-finger groups, so
each device needs a multiple of eight fingers to fill the rows evenly.

Fix: the program's finger multiple for the pair is eight (96 fingers of 9.385 um). The
width is unchanged, so no figure moved.
