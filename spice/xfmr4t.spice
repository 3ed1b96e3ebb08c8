* xfmr4t: shielded coupled-inductor pair, element values solved from lp, ls, k and q at f0
* Windings as in ind4t. cwind is 2 fF per end at 150 pH because the windings sit side
* by side (k near 0.4), not stacked.
.subckt xfmr4t p1 p2 s1 s2 g1 g2 lp=150p ls=150p k=0.4 q=12 lret=20p kret=0.15
+ f0=60g ksh=0.15 qsh=1 qret=10 cshield=1.5f csub=0.5f rsub=1k cwind=2f dcshare=0.4 xskin=2

* end capacitances, per end, scaled from a 150 pH loop
.param cendp = {cshield*lp/150p}
.param cends = {cshield*ls/150p}
.param cbulkp = {csub*lp/150p}
.param cbulks = {csub*ls/150p}
.param cwend = {cwind*sqrt(lp*ls)/150p}
.param w0 = {2*3.14159265*f0}

* substrate branch Y = 1/(rsub + 1/(j*w0*cbulk)), its susceptance counted as capacitance
.param xbulkp = {1/(w0*cbulkp)}
.param xbulks = {1/(w0*cbulks)}
.param ybrep = {rsub/(rsub^2+xbulkp^2)}
.param ybres = {rsub/(rsub^2+xbulks^2)}
.param cportp = {cendp+xbulkp/(rsub^2+xbulkp^2)/w0}
.param cports = {cends+xbulks/(rsub^2+xbulks^2)/w0}

* reactances: the capacitances add w0^2*C to the inverse inductance matrix, so the
* windings get inv(inv(T) + w0^2*C), where T holds the targets lp, ls and k
.param kk = {1-k^2}
.param a11 = {1/(lp*kk)+w0^2*(cportp+cwend)}
.param a22 = {1/(ls*kk)+w0^2*(cports+cwend)}
.param a12 = {-k/(sqrt(lp*ls)*kk)-w0^2*cwend}
.param lwp = {a22/(a11*a22-a12^2)}
.param lws = {a11/(a11*a22-a12^2)}
.param kw = {-a12/sqrt(a11*a22)}

* losses: the target series loss w0*L/q, less the substrate conductance seen in
* series, scaled back through the capacitive step-up (lw/L)^2
.param rwp = {(w0*lp/q-ybrep*(w0*lp)^2)*(lwp/lp)^2}
.param rws = {(w0*ls/q-ybres*(w0*ls)^2)*(lws/ls)^2}
.param xwp = {w0*lwp}
.param xws = {w0*lws}

* shorted loop of coupling k and own Q qx reflects w0*lm*k^2*(1/qx - j)/(1 + 1/qx^2)
.param shre = {ksh^2/qsh/(1+1/qsh^2)}
.param shim = {-ksh^2/(1+1/qsh^2)}
.param rtre = {kret^2/qret/(1+1/qret^2)}
.param rtim = {-kret^2/(1+1/qret^2)}

* copper loss as in ind4t: dcshare in rdc, the rest in rskin || lskin
.param lmp = {(xwp-(1-dcshare)*rwp/xskin)/(w0*(1+shim+rtim-(1-dcshare)*(shre+rtre)/xskin))}
.param lms = {(xws-(1-dcshare)*rws/xskin)/(w0*(1+shim+rtim-(1-dcshare)*(shre+rtre)/xskin))}
.param rcup = {rwp-w0*lmp*(shre+rtre)}
.param rcus = {rws-w0*lms*(shre+rtre)}
.param rskinp = {(1-dcshare)*rcup*(1+xskin^2)/xskin^2}
.param rskins = {(1-dcshare)*rcus*(1+xskin^2)/xskin^2}

* shield and return loops take k^2*(1 + 1/qx^2)^-1 off the mutual as well
.param kmain = {kw*sqrt(lwp*lws/(lmp*lms))-shim-rtim}

* primary
lprim p1 pa {lmp}
rdcp pa pb {dcshare*rcup}
rskinp pb p2 {rskinp}
lskinp pb p2 {xskin*rskinp/w0}

* secondary
lsec s1 sa {lms}
rdcs sa sb {dcshare*rcus}
rskins sb s2 {rskins}
lskins sb s2 {xskin*rskins/w0}
kmain lprim lsec {kmain}

* shorted shield under both, tied to the return at one point
lshield ha g1 {sqrt(lmp*lms)}
rshield ha g1 {w0*sqrt(lmp*lms)/qsh}
kshieldp lprim lshield {ksh}
kshields lsec lshield {ksh}

* return conductor
lret g1 c {lret}
rret c g2 {w0*lret/qret}
kreturnp lprim lret {kret}
kreturns lsec lret {kret}
* shield and return taken as uncoupled, written out so the coupling set is complete
kapart lshield lret 0

* winding, shield and substrate capacitance
cwind1 p1 s1 {cwend}
cwind2 p2 s2 {cwend}
cendp1 p1 g1 {cendp}
cendp2 p2 g2 {cendp}
cends1 s1 g1 {cends}
cends2 s2 g2 {cends}
cbulkp1 p1 dp1 {cbulkp}
rbulkp1 dp1 g1 {rsub}
cbulkp2 p2 dp2 {cbulkp}
rbulkp2 dp2 g2 {rsub}
cbulks1 s1 ds1 {cbulks}
rbulks1 ds1 g1 {rsub}
cbulks2 s2 ds2 {cbulks}
rbulks2 ds2 g2 {rsub}
.ends xfmr4t
