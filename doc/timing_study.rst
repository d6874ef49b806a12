Timing study plan
=================

The timing study (release 2) is not built yet. This note keeps the rules that it must follow beyond the architecture, each taken from a case of the second review of the plan. Every rule has a row in ``signoff/pending`` until the part that it governs is built.

Variants
--------

Besides the 15 variants of the architecture, the plan runs plain RC ladders of order (0, 0) with 2, 4, 8 and 16 sections. They carry no substrate dependence, so each runs once for both resistivities. Without them the cheapest passing model is always a (2, 1) ladder or the rule's RC line. On sky130A narrow at 10 mm (R about 270 ohm, resistance-dominated) four RC sections bring the second admittance moment within about 2% of the line's, where the one-section pi is 25% off, so the study could otherwise name a costly ladder and imply that skin effect and silicon loss matter to timing.

Timed paths of both pi models
-----------------------------

``sta_path`` judges the Elmore pi and the moment-matched pi at a fixed list of points for each kit, whatever the study's verdict on either model. A SPEF is written only for points inside the model's proven range. Otherwise a wrong Elmore SPEF (C_0 l at each end in place of C_0 l / 2) would agree with a transistor run of the same wrong pi, miss the study's pass mark, drop out of ``sta_path`` as a listed study result, and leave every row passing.

Unseen lengths with no named model
----------------------------------

In every CI group (kit and resistivity over the medium class) the finest planned ladder, (3, 2) at the rule's sections, is always judged on the unseen lengths, and ``study_unseen`` fails when a group yields no judged model. A regression that spoils every variant on the training lengths must not leave the unseen-length gate with nothing to judge.
