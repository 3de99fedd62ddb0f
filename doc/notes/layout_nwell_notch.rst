N-well notch over a short tap
=============================

The layout script first drew one n-well rectangle for each island, sized to
that island's height. The 2 um high N-tap between the two 7.25 um high halves
of the PMOS load array left a notch 0.91 um wide between the two tall wells,
which Magic and the KLayout deck report as n-well spacing under 1.27 um
(nwell.2a). The script now draws one n-well for each run of neighbouring
islands on the same body net, as high as the tallest island in the run.
