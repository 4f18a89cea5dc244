Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and reported faults that they could show. A second reading of the plan added cases S1 to S3, and the changes made while designing were reviewed in the same way (cases C1 onwards). Every case that held is listed with its state in the first circuit. "Run" names the bench or the private deck that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix, and its state
     - Test or run
REVIEW_ROWS
