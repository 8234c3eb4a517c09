Running VLO and VCAS of the block

.include corner.inc
.include ../../blocks/micromixer/micromixer.spice
.option rshunt=1e12

Xblock vcc 0 rf lop lon ifp ifn 0 micromixer
Rrf rf 0 50
Rlop lop 0 50
Rlon lon 0 50
Vcc vcc 0 {supply}

.control
op
let running = v(xblock.vlo)
let cascode = v(xblock.vcas)
echo "vlo_running = $&running"
echo "vcas_running = $&cascode"
.endc

.end
