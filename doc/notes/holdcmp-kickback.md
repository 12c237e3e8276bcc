# holdcmp: one-sided kickback

The first `holdcmp_tb` run at tt decided "fell" for every step up to +10 mV. At the falling edge the StrongARM kick pulled x down by 23 mV and xr by only 3 mV. Node x was tied to det only through CS, and det (a 2 kOhm source with 10 fF of wiring) followed x on a ns scale, so x behaved as a floating node. xr had 0.5 pF to ground.

We fixed it by feeding CS from a local node detl, which has 4 pF to ground and connects to det through 10 kOhm. We also sized the dummy CD as CS in series with that 4 pF. The kick is now common mode, and the residual error is 0.7 mV at tt.
