======================================================================================
fratail design review table
======================================================================================

Each finding of "fratail — design review of the plan" (R1 to R14), each case of the second
review of the plan (cases 1 to 4) and each finding of its second review (S1 to S10): the failing
case, its severity, the fix or the reason for none, the test or run that covers it, and its
status. Figures come from the final sign-off run of issue 6 (FINALRUN) unless a row names
another run; "extracted" means the drawn core's capacitance extraction, "schematic" the xschem
netlists. Severity: *serious* (a binding row fails without the fix), *bench* (a figure is wrong
without it), *budget* (a plan budget or CI time).

First review (R1 to R14)
========================

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
%R%

Second review of the plan (cases 1 to 4)
========================================

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
%C%

Second review (S1 to S10)
=========================

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
%S%
