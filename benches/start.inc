* operating point at the hold values: the summing nodes at vr, and a bench-only tie that
* gives the CMFB node the level that puts the outputs at vcm; the tie acts below 1 mHz
.ic v(xdut.topp)=1.05 v(xdut.topn)=1.05
* the CMFB refresh capacitors float in the operating point, so they are started near vbcm - vcm,
* 0.05 to 0.1 V at the corners. Left to gmin they start empty, and the output common mode at the
* first counted sample was 34 mV off at ss_hot.
.ic v(xdut.xcmfb.ap)=0.9 v(xdut.xcmfb.an)=0.9 v(xdut.xcmfb.bp)=0.98 v(xdut.xcmfb.bn)=0.98
bcmfb_sense ncmfb_sense 0 v = 0.8 + 50 * (v(voutp) + v(voutn) - 2 * v(vcm))
rcmfb_sense ncmfb_sense ncmfb_slow 1g noisy=0
ccmfb_slow ncmfb_slow 0 1u
bcmfb_start ncmfb_start 0 v = v(ncmfb_slow)
rcmfb_start ncmfb_start xdut.cmfb 100g noisy=0
