Latch-up distance in the drawn core
===================================

The first whiga_opamp layout had substrate and well taps only at the ends of
each row. Magic's DRC found 23 places of P-diffusion farther than 15 um from
an N-tap (LU.3) in the 55 um PMOS load array, and 3 places of N-diffusion
farther than 15 um from a P-tap (LU.2) between the MA, MB and MC arrays of the
two sides.

The load array is now two mirrored halves with an N-tap between them and
another after the second half, so the halves keep their common centroid. A
P-tap sits between the two second-stage arrays, each with its own end dummy.
The DRC then passed with no violation.
