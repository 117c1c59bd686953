Sizes that changed with the installed packages
==============================================

On a new build host, ``make sizes`` at commit 953e540 no longer wrote the committed
sizing/sizes.json. The device table agreed, but 897 predicted figures differed in their
last digits, the largest by 5.5e-4 relative (the output sink's drain capacitance at
ss_cold), the same pattern as with several BLAS threads. requirements.txt named numpy and
scipy without versions, so each host installed the newest ones, and the fits' rounding
follows the library and the OpenBLAS kernel that it picks for the CPU.

Fix: requirements.txt pins every package to the version installed here (numpy 2.4.6,
scipy 1.17.1), and the sweeps, fits and program run with OPENBLAS_CORETYPE=Haswell, the
kernel that this host chose by itself. The file that ``make sizes`` then wrote was
committed. The device table, and with it the layout, did not change.
