* operating point at the hold values: the summing nodes at vr, and a bench-only tie that
* gives the CMFB node the level that puts the outputs at vcm; the tie acts below 1 mHz
.ic v(xdut.topp)=1.05 v(xdut.topn)=1.05
bcmfb_sense ncmfb_sense 0 v = 0.8 + 50 * (v(voutp) + v(voutn) - 2 * v(vcm))
rcmfb_sense ncmfb_sense ncmfb_slow 1g noisy=0
ccmfb_slow ncmfb_slow 0 1u
bcmfb_start ncmfb_start 0 v = v(ncmfb_slow)
rcmfb_start ncmfb_start xdut.cmfb 100g noisy=0
