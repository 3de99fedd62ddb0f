* noise, with the sparse solver since KLU breaks .noise
option sparse
alter vinjp ac=1
delete all
noise v(xnext.bot_sp,xnext.bot_sn) vinjp dec 20 1k 100g
let sampled_out_uv = 1e6*onoise_total
set sampled_out_uv = "$&sampled_out_uv"
noise v(ktcp,ktcn) vinjp dec 20 1k 100g
let ktc_uv = 1e6*onoise_total
let input_noise_uv = sqrt(ktc_uv^2 + ($sampled_out_uv/2)^2)
echo "sampled_out_uv = $sampled_out_uv"
echo "ktc_uv = $&ktc_uv"
echo "input_noise_uv = $&input_noise_uv"
