Spines beside the wing capacitors
=================================

Once hold capacitors were placed in the wings beside the narrow rows, Magic
reported 12 capm.11 errors (MiM capacitor spacing to unrelated metal3 under
1.34 um) and KLayout two capm.2b_a errors, where a met3 spine ran beside a
capacitor.

The spine search kept a spine's centre 1.0 um from the capacitor's met3 plate.
The capm layer sits 0.2 um inside the plate, so a 0.4 um spine came within
about 1.0 um of the capm.

Spines now keep their centre 1.6 um from the plate, which leaves 1.6 um
between the spine's edge and the capm. DRC then passed.
