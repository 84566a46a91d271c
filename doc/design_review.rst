Design review
=============

This table keeps every fault that a review of hydrant-lna found, with its failing case,
its severity, the fix (or the reason for none) and the test or run that covers it. The
plan was reviewed before the first circuit (DR1-DR9), read again (R2-1 to R2-3), the
first circuit was reviewed by runs at further corners, tone phases and mismatch draws
(C1-C9), and the changes that followed were reviewed before they were built (P1 onward).
Severity is serious where a binding row could fail or the calibration could end wrong,
moderate where a margin or a target was lost, and minor otherwise.

Runs named in the last column:

R1
   ``signoff run signoff/hydrant_lna.toml`` at commit 14a5337, the first circuit on the
   schematic with estimated wire loads.
R2
   ``signoff sim signoff/hydrant_lna.toml cal --corner tt`` at commit 332c7c2 (tt and eight
   mismatch samples), with the held difference printed at each strobe.
@RUNS@

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
@ROWS@
