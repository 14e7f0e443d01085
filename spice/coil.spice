* Board coil, Q of 50 at 915 MHz
.subckt coil a b l=10n
* series loss for Q = 50 at 915 MHz
lcoil a n {l}
rloss n b {6.2832*915e6*l/50}
.ends coil
