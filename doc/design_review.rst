Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
specification and the plan. They worked concrete cases by hand and reported only faults that they could show.
The plan was then fixed. Three later rounds are kept here as well: a second reading of the plan, the review of
the changed plan in :doc:`architecture <architecture>` (low-side devices, armed plates with pulsed pull-downs,
half-cycle test code), and the findings that the first transistor-level runs brought up.

Each row names the run that covers it and the figure that run gave. Figures come from the schematic (no layout is
drawn yet) and from the sign-off run named in the row.

First plan
----------

@FIRST@

Second reading of the plan
--------------------------

@SECOND@

Changed plan
------------

@CHANGED@
