* noise on the held charge and on the known-answer network, to 100 GHz and 1 THz
* KLU breaks .noise, so these runs use the sparse solver.
option sparse
set filetype=ascii
alter vinjp ac=1
delete all

* held charge, integrated per generator
noise v(heldp,heldn) vinjp dec 20 1k 100g 1
* the run's temperature, for the kT/C that the network must read
let temp_c = @rktctp[temp]
write noise_held.raw
noise v(heldp,heldn) vinjp dec 20 1k 1t
write noise_held_1t.raw onoise_total

* known-answer network
noise v(ktc_heldp,ktc_heldn) vinjp dec 20 1k 100g
write noise_ktc.raw onoise_total
noise v(ktc_heldp,ktc_heldn) vinjp dec 20 1k 1t
write noise_ktc_1t.raw onoise_total
