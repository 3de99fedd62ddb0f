VB3 replica at the end of the second-stage row
==============================================

The VB3 replica XMRB shares the P side's MA, MB and MC diffusion, and the N
side has a dummy in its place. With XMRB at the outer end of the row, gap and
gan differed by 4.4% (14.60 against 13.98 fF), gcp and gcn by 2.4%. gap
coupled 1.60 fF to vb3 against 0.62 fF for gan.

vb3 has no twin. Its gate and drain tracks beside the P row ran from the outer
end to the vb3 spines near the axis, along the held-gate tracks of the P side
only.

XMRB now sits at the inner end of the P row, next to its output-end dummy, so
its vb3 tracks are short and lie beside the axis. The held-gate pairs then
agreed to 0.00% (gap/gan, gbp/gbn) and under 0.1% (gcp/gcn).
