Design review
=============

The plan of nyacol was reviewed before any circuit was designed, by reading the specification and the plan
and working concrete cases through it at the worst corners. A second reading of the plan added two cases
(R12 and R13). This table keeps each failing case, its severity, the fix that went into the design, and the
bench that covers it with its figure. Figures name their run: ``CI`` is the sign-off run of ``make check``
on this release (``build/signoff/nyacol/spec/table.md``), and the other runs are named in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
REVIEW_ROWS
