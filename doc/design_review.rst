Serpa design review
===================

The review table, with every failing case, its fix and the test or run that covers it, is kept in
one place: ``docs/review.md``.
