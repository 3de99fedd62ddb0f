* the waveforms that whiga.slew reads, written to $slew_file
* PHIA also covers phi1; the sub-phase phiA is its part inside phi2
let phia = v(phia)*v(phi2)/vecmax(v(phi2))
let phib = v(phib)
let phic = v(phic)
let phir = v(phir)
let phi1e_next = v(nphi1e)
let vo = v(outp) - v(outn)
let gap = v(xamp.gap)
let gan = v(xamp.gan)
let vb3 = v(xamp.vb3)
wrdata $slew_file phia phib phic phir phi1e_next vo gap gan vb3
