Logic: search ends on a band with too little span at slow
=========================================================

The search first kept a trial band when its count was below 2W + W·s, with s
the step from the band below. That lies about 0.2 count above the midpoint of
the two centres on the top bands. At slow and W = 37 the band 7 trial counts
78.64 against a threshold of 78.05, so a reading of 78, which the ring's
phase gives about one time in five, kept band 7. Band 7 leaves 3.83% of fine
span for drift there, against 5.43% on band 6 and the 4% that drift needs.

The threshold is now the midpoint of the two centres, kept when
count·(512 + step) < W·(1024 + 4·step), with the step in 1/256. Over every
word, both readings and the three corner sets of the model's parameters the
worst case then leaves 4.12%. The logic bench runs the search at slow and
W = 37 from sixteen ring phases, and all end on band 6 (four ended on band 7
with the old threshold), and the model bench prints the least span left,
which the project's row search_span holds at 4% or more.
