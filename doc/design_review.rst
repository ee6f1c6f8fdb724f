osapa24 design review table
===========================

The project's own table of the design reviews held on osapa24: the review of the plan
(R1 to R9), the review of the first cut (F1 to F6), the review of the amended plan (G1 to
G5) and the second review of the plan (its case 1, which F6 restates). The findings are
those of the specification's review document, ``design-review.md``; each line here names
the test or run that covers it and its result. A result names the run that made it;
"pending" means it stands in ``signoff/pending`` with its reason and best figure.

Runs named below:

- *whole run*: ``signoff run signoff/osapa24.toml`` through ``.ci/run`` on a clean clone
  (@@WHOLE_RUN_DATE@@), schematic core, nominal devices unless the row takes samples.
- *sim C*: ``signoff sim signoff/osapa24.toml BENCH --corner C`` (dev configurations
  where named).

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - finding
     - test or run
     - result
@@ROWS@@

Case 1 of the second review: swapping the comparator inputs within a search
-----------------------------------------------------------------------------

If the comparator's inputs are swapped on alternate strobes and the one-bit decisions are
combined, every even set of strobes ties whenever the input is within the offset of the
threshold, and either tie rule moves the trip point by the whole offset: 10 mV of offset
is 0.67 dB at 15 mV/dB, against 0.2 dB allowed for all mismatch. A tester that sees only
the combined bit cannot undo it.

What the design does instead: the macro's pin ``POL`` holds one swap polarity for a whole
search (a whole sequencer run, once the sequencer exists). The tester finds the ``VTH``
trip level once in each polarity through the macro's decision pin ``CMPO`` and averages
the two levels; the comparator's offset enters the two with opposite signs and cancels
to first order. The detector bench finds its levels the same way, through ``CMPO``,
never through an inner node. Rule for the sequencer: one polarity per run, selected by
``POL``; the part passes when PASS holds in both polarities (``seq_polarity``, pending
until the sequencer exists).
