Design review cases
===================

Cases from reviews of the plan that held, in the project's own words, with where each
stands. The plan's first review (R1 to R9) is tracked in ``doc/design_review.rst``; this file
takes the cases of the second review (issue 4).

Case 1: swapping the comparator inputs within a search does not cancel its offset
---------------------------------------------------------------------------------

*Held.* If the comparator's inputs are swapped on alternate strobes and the one-bit
decisions are combined, every even set of strobes ties whenever the input is within the
offset of the threshold, and either tie rule moves the trip point by the whole offset:
10 mV of offset is 0.67 dB at 15 mV/dB, against 0.2 dB allowed for all mismatch. A
tester that sees only the combined bit cannot undo it.

What the design does instead: the macro has a pin, ``POL``, that holds one swap
polarity for a whole search (a whole sequencer run, once the sequencer exists). The
tester finds the ``VTH`` trip level once in each polarity through the macro's decision
pin and averages the two levels; the comparator's offset enters the two with opposite
signs and cancels to first order. The detector bench (``benches/detector.py``) finds
its levels the same way, through the macro's pin ``CMPO``, never through an inner node.
The project row ``cmp_offset`` (comparator offset left after averaging the two
polarities, 3 sigma of 20 fixed-seed samples, at most 1 mV, the pa_comp budget) keeps
the case, with a planted fault that defeats the swap. Rule for the sequencer (later
issue): one polarity per run, selected by ``POL``; PASS must hold in both polarities.
