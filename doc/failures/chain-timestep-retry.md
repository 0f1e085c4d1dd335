# Chain bench aborted at ff_0p735v_m40c

The chain bench (every block on transistors at 4.5 GHz) stopped with "timestep too small"
at node `en` about 5 ps into its run at ff_0p735v_m40c, where every node starts from zero
with `uic`. The bench now repeats such a run with the maximum step halved and then
quartered. The first version of that retry scaled the frequency parameter that also sets
how many output edges the frequency measure counts, so the measure ran past the end of
the record (seen in a signoff run of the whole configuration). The step now has its own
parameter, `refine`.
