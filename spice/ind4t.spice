* ind4t: shielded four-terminal inductor, element values solved from l and q at f0
* Defaults are for a one-turn top-metal loop over a patterned shield. The shield
* (ksh 0.15, loop Q 1 at f0) takes about a seventh of the loss at f0, and the return
* strap has a Q of 10. Per end, 1.5 fF to the shield and 0.5 fF through its slots
* at 150 pH put the self-resonance above 300 GHz. dcshare 0.4 with the skin corner
* at f0/xskin gives R(f0)/Rdc = 2.5, about what the skin depth in 3 um aluminium gives.
.subckt ind4t s1 s2 g1 g2 l=150p q=12 lret=20p kret=0.15
+ f0=60g ksh=0.15 qsh=1 qret=10 cshield=1.5f csub=0.5f rsub=1k dcshare=0.4 xskin=2

* end capacitances, per end, scaled with l from a 150 pH loop
.param cend = {cshield*l/150p}
.param cbulk = {csub*l/150p}
.param w0 = {2*3.14159265*f0}

* target one-port at f0: Z = w0*l*(1/q + j), so Y = (1/q - j)/(w0*l*(1 + 1/q^2))
.param ytre = {(1/q)/(w0*l*(1+1/q^2))}
.param ytim = {-1/(w0*l*(1+1/q^2))}

* substrate branch Y = 1/(rsub + 1/(j*w0*cbulk))
.param xbulk = {1/(w0*cbulk)}
.param ybre = {rsub/(rsub^2+xbulk^2)}
.param ybim = {xbulk/(rsub^2+xbulk^2)}

* winding alone: Yw = Y - j*w0*cend - Ybulk, Zw = rw + j*xw
.param ywre = {ytre-ybre}
.param ywim = {ytim-w0*cend-ybim}
.param rw = {ywre/(ywre^2+ywim^2)}
.param xw = {-ywim/(ywre^2+ywim^2)}

* shorted loop of coupling k and own Q qx reflects w0*lm*k^2*(1/qx - j)/(1 + 1/qx^2)
.param shre = {ksh^2/qsh/(1+1/qsh^2)}
.param shim = {-ksh^2/(1+1/qsh^2)}
.param rtre = {kret^2/qret/(1+1/qret^2)}
.param rtim = {-kret^2/(1+1/qret^2)}

* copper loss rcu = rw - w0*lm*(shre + rtre): dcshare of it in rdc, the rest in
* the skin branch rskin || lskin (w0*lskin = xskin*rskin), which adds (1 - dcshare)*rcu/xskin to xw
.param lm = {(xw-(1-dcshare)*rw/xskin)/(w0*(1+shim+rtim-(1-dcshare)*(shre+rtre)/xskin))}
.param rcu = {rw-w0*lm*(shre+rtre)}
.param rdc = {dcshare*rcu}
.param rskin = {(1-dcshare)*rcu*(1+xskin^2)/xskin^2}
.param lskin = {xskin*rskin/w0}

* main winding
lmain s1 a {lm}
rdc a b {rdc}
rskin b s2 {rskin}
lskin b s2 {lskin}

* shorted shield, tied to the return at one point
lshield sa g1 {lm}
rshield sa g1 {w0*lm/qsh}
kshield lmain lshield {ksh}

* return conductor, positive kret when s1 to s2 and g1 to g2 aid
lret g1 c {lret}
rret c g2 {w0*lret/qret}
kreturn lmain lret {kret}
* shield and return taken as uncoupled, written out so the coupling set is complete
kapart lshield lret 0

* shield and substrate capacitance
cend1 s1 g1 {cend}
cend2 s2 g2 {cend}
cbulk1 s1 d1 {cbulk}
rbulk1 d1 g1 {rsub}
cbulk2 s2 d2 {cbulk}
rbulk2 d2 g2 {rsub}
.ends ind4t
