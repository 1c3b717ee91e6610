Design review cases that held
=============================

Cases from the second reading of the ERDON plan and specification that held, in the project's
words.  Their tests and results are in the project's review table (docs/review.md).

Case 1: a pattern that never revisits a row cannot see an aliasing decoder
--------------------------------------------------------------------------

Writing and reading each row in turn compares every read with the write just before it.  A
decoder that maps two addresses onto one row, or opens two rows at once, still reads back what it
just wrote, so such a pattern counts no error while half the array is never used.  The pattern
therefore writes the whole checkerboard first, then reads and inverts every row in ascending
order, then in descending order, and finally reads every row; an aliased row is overwritten by its
twin between its write and its read.

Case 2: the worse of two directions is not Gaussian
----------------------------------------------------

The bit-line margin is extrapolated because it is Gaussian.  The minimum of two Gaussian write
directions is not: its spread shrinks (variance about 0.68 of one direction's) while its mean drops
only about 0.56 sigma, so mu/sigma of the minimum overstates every real write.  The figure judged by
the locked rows is one fixed direction (write 0); the other direction is held to the same limits by
the project's own rows, and the minimum keeps a row on its mean.
