* next stage's comparators on the residue, with their ladder
xladder vrefp vrefn vdda 0 pd tapp tapn whiga_ladder
xnhigh vdda 0 outp outn tapp tapn pd ncmph ncmphb whiga_comparator
xnlow vdda 0 outp outn tapn tapp pd ncmpl ncmplb whiga_comparator

* holds for the charge-only nodes, open during the transient and in ac

* The held point sets a hold's DC resistance only in the sub-phases where its
* node is set by charge. The ac resistance stays open, so a hold never loads
* its node in ac or noise runs. Summing nodes follow their outputs and vctl
* follows the output common mode, which keeps both loops closed at DC.
vhsump hsump outp dc 0
rhsump sump hsump 1e15 ac=1e15 noisy=0
vhsumn hsumn outn dc 0
rhsumn sumn hsumn 1e15 ac=1e15 noisy=0
ehcmp hcmp 0 outp 0 0.5
ehcmn hcm hcmp outn 0 0.5
vhvctl hvctl hcm dc 0
rhvctl xamp.vctl hvctl 1e15 ac=1e15 noisy=0
vhgap hgap 0 dc 0
rhgap xamp.gap hgap 1e15 ac=1e15 noisy=0
vhgan hgan 0 dc 0
rhgan xamp.gan hgan 1e15 ac=1e15 noisy=0
vhgbp hgbp 0 dc 0
rhgbp xamp.gbp hgbp 1e15 ac=1e15 noisy=0
vhgbn hgbn 0 dc 0
rhgbn xamp.gbn hgbn 1e15 ac=1e15 noisy=0
icmv 0 xamp.vctl dc 0 ac 0
