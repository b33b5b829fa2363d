Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults that they could show. The eight findings below (R1 to R8) were
fixed in the plan before the first netlist. A second reading of the plan added three cases (S1 to S3),
which we checked against the first circuit. Each row names the bench or test that covers it and its
result now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
RESULTS_TABLE
