# det_ripple (VDET's peak-to-peak within a read window under the RF at most 1 mV), attempt 1

What changed, tried and reverted (doc/failures.md 81, 82): the isolation of det_settle-1 and
det_kick-1, two RC poles near 1.2 ns between the hold and the node pa_comp samples.

Figure: ripple_mv 3.53 (tt), 4.24 (ss_cold), 3.58 mV (ff_hot) on the macro, nominal (0.5 to 1.3 mV on
pa_det alone with a sine at RFOUT: the macro's RFOUT carries harmonics, and the hold 50 to 80 mV of
ripple through the follower's Cgs at 0.5 pF). Reverted with det_kick-1 (the searches saturated).

The committed pa_det (VDET the hold, 1 pF): ripple_mv 30.26 to 31.27 mV at ff_hot and 22.51 to
23.43 mV at ss_cold (20 samples), 26.89 (tt) and 21.64 mV (ss_hot) nominal.

Commands: as doc/attempts/det_settle-1.md.
