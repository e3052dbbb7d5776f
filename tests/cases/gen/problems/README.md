# Small grid problems

Each folder is a cell written for the generator's tests. Both solvers must reach the optimum below,
which follows from the template: a device's gate column g lies in [2, 2w - 3] for a cell of w sites
(its contact columns keep half of difftap.3 to both sides), two devices of one row stand two columns
apart when they share a contact and at least five apart otherwise (difftap.3 between diffusions).

| cell | width | least / sum access | why |
|---|---|---|---|
| tstNSHARE_1 | 4 | 0 / 0 | the nfets share VGND: gates at 2 and 4, so 2w - 3 >= 4 |
| tstNSEP_1 | 5 | 0 / 0 | no net in common: gates at 2 and 7, so 2w - 3 >= 7 |
| tstNSEP_1 with `narrow.toml` | infeasible at 4 sites | | as above |
| tstNTIE_1 | 3 | 12 / 12 | see below |
| tstNPASS_1 | 3 | the smaller count / the sum | inputs A (gate) and B (source) reach unequal counts; `swapped.toml` lists them in the other order and must give the same levels; the counts are not worked out here, the peer checks them |

tstNTIE_1 has one nfet with both contacts on VGND and its gate on A. At 3 sites the tracks stand at
half-columns 2, 6 and 10. The rows at 1.19, 1.53 and 1.87 um can carry A on all three tracks (9
points). On the contact row (0.51 um) the two VGND contacts stand four half-columns apart, at 3 and 7
or at 5 and 9. A keeps three half-columns from each, which leaves one track, and the contact beside
it must then take a tall cover (a wide one would come within 0.095 um of A's node). A tall cover
comes within 0.09 um of the row at 0.85 um, so that row loses the track beside it. The contact row
and the 0.85 um row together give 1 + 2 or 0 + 3 points: 12 in all.
