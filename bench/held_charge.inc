* charge that the next stage holds when its phi1e opens, over CS + CF
* The summing node less the mean of both bottom plates, p and n, formed by
* noiseless E sources whose inputs load nothing.
eheldp1 heldp1 0 xnext.bot_sp 0 -0.5
eheldp2 heldp2 heldp1 xnext.bot_fp 0 -0.5
eheldp heldp heldp2 nsump 0 1
eheldn1 heldn1 0 xnext.bot_sn 0 -0.5
eheldn2 heldn2 heldn1 xnext.bot_fn 0 -0.5
eheldn heldn heldn2 nsumn 0 1

* known-answer sampling network, isolated from the circuit
* Each side has the topology of the next stage in its phi1 with bench R and C
* elements, so its held charge reads sqrt(kT/(CS + CF)) at any bound.
vktcp ktc_inp 0 0.9
rktcsp ktc_inp ktc_bsp 3k
rktcfp ktc_inp ktc_bfp 2k
cktcsp ktc_sump ktc_bsp 0.3p
cktcfp ktc_sump ktc_bfp 0.3p
rktctp ktc_sump ktc_tp 1k
vktctp ktc_tp 0 0.2
vktcn ktc_inn 0 0.9
rktcsn ktc_inn ktc_bsn 3k
rktcfn ktc_inn ktc_bfn 2k
cktcsn ktc_sumn ktc_bsn 0.3p
cktcfn ktc_sumn ktc_bfn 0.3p
rktctn ktc_sumn ktc_tn 1k
vktctn ktc_tn 0 0.2
ektcp1 ktc_heldp1 0 ktc_bsp 0 -0.5
ektcp2 ktc_heldp2 ktc_heldp1 ktc_bfp 0 -0.5
ektcp ktc_heldp ktc_heldp2 ktc_sump 0 1
ektcn1 ktc_heldn1 0 ktc_bsn 0 -0.5
ektcn2 ktc_heldn2 ktc_heldn1 ktc_bfn 0 -0.5
ektcn ktc_heldn ktc_heldn2 ktc_sumn 0 1
