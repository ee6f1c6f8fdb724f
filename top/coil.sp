* coil: lumped on-chip coil, Q = 8 at the frequency it works at (architecture.md, block
* table): 2.4 GHz by default, a harmonic trap's own frequency for a trap coil.
* Coils lie outside the drawn core (Magic extracts no inductance), so every coil
* of the macro is this model.
*
*   a --- L ---+--- Rdc --- b
*         |    |
*         +-Rp-+
*
* ind : inductance (H).
* fq : the frequency at which Q = 8 (Hz); default 2.4 GHz, the carrier. A trap's coil
*      takes its trap frequency (4.8e9 for a 2f0 trap), so it does not bottom out
*      deeper than a real coil would (design-review.md, minor findings).
* rfrac : the share of the loss at fq carried as DC resistance, 0 to 1, so
*         Rdc = rfrac * omega*L/8 (omega = 2 pi fq) runs from 0 to omega*L/8. Each bench sets the
*         global .param coil_rfrac that is pessimistic for its row: 1 for loss
*         rows (pout, wake, detector), 0 for stress and leakage rows (vpeak, pdown).
* The rest of the loss at fq sits in Rp across L, solved so that the coil's
* Q (reactance over resistance of the whole two-terminal) is 8 exactly at fq:
* with X = omega*L, f = rfrac and a = Rp/X, the coil's impedance is
*   X a/(a^2+1) + f X/8  +  j X a^2/(a^2+1),
* and Q = 8 gives (1-f) a^2 - 8 a - f = 0, a = (8 + sqrt(64 + 4 f (1-f)))/(2 (1-f)).
* At f = 1 the parallel part is open (a is capped at 1e9). The reactance is
* X a^2/(a^2+1): 1.5% under omega*L at f = 0, exact at f = 1.
.subckt coil a b ind=1n rfrac=1 fq=2.4e9
.param xl = {2*3.141592653589793*fq*ind}
.param apar = {min((8 + sqrt(64 + 4*rfrac*(1-rfrac)))/(2*max(1-rfrac, 1e-12)), 1e9)}
.param rpar = {apar*xl}
.param rdcv = {max(rfrac*xl/8, 1e-6)}
L1 a m {ind}
Rp a m {rpar}
Rdc m b {rdcv}
.ends coil
