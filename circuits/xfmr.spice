* Gisvane lumped centre-tapped transformer

* Each winding is two coupled halves, so common-mode current through a centre
* tap sees only the leakage of its halves. The series loss sets Q at f0 and is
* part of the inductor model.
.subckt xfmr p_a p_b p_ct s_a s_b s_ct l1=2n l2=2n k=0.6 q=10 f0=2.44g
.param kh=0.5
.param lp='l1/(2*(1+kh))' ls='l2/(2*(1+kh))'
.param rp='6.283185307*f0*l1/(2*q)' rs='6.283185307*f0*l2/(2*q)'

* primary halves
Lpa p_a pa_x {lp}
Rpa pa_x p_ct {rp}
Lpb p_ct pb_x {lp}
Rpb pb_x p_b {rp}

* secondary halves
Lsa s_a sa_x {ls}
Rsa sa_x s_ct {rs}
Lsb s_ct sb_x {ls}
Rsb sb_x s_b {rs}

* coupling, the product of winding and half-winding coefficients
Kp Lpa Lpb {kh}
Ks Lsa Lsb {kh}
Kaa Lpa Lsa {k}
Kbb Lpb Lsb {k}
Kab Lpa Lsb {k*kh}
Kba Lpb Lsa {k*kh}
.ends
