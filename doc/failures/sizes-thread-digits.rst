Sizes that changed with the BLAS thread count
=============================================

When ``make sizes`` was first required to write the committed sizing/sizes.json byte for
byte, it did not. Every width, length and finger count agreed, but 897 predicted figures
differed in their last digits, the largest by 5.5e-4 relative (the sink's drain capacitance
at ss_cold). Runs of the program with 2, 4 and 8 BLAS threads each gave a different file,
because the multi-start least-squares fits of sizing/fit.py carry the rounding of a threaded
sum into the fitted coefficients, and the program then into its predictions.

Fix: the sweeps, fits and program run on one BLAS thread (OPENBLAS_NUM_THREADS,
OMP_NUM_THREADS and MKL_NUM_THREADS set to 1 in the Makefile). Two runs on eight cores and
one pinned to a single core then wrote the same file, which was committed. The device table,
and with it the layout, did not change.
