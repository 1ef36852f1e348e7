# Cell generators

from drylay import cluster, load_array, mirror, pair, resistor_array

GENERATORS = {
    "cc_pair": pair.cc_pair,
    "cc_pair_plain": pair.cc_pair_plain,
    "tail_mirror": mirror.tail_mirror,
    "tail_mirror_plain": mirror.tail_mirror_plain,
    "load_array": load_array.load_array,
    "load_array_plain": load_array.load_array_plain,
    "res_array": resistor_array.res_array,
    "res_array_plain": resistor_array.res_array_plain,
    "out_pair": pair.out_pair,
    "out_pair_plain": pair.out_pair_plain,
    "out_mirror": mirror.out_mirror,
    "out_mirror_plain": mirror.out_mirror_plain,
    "bias_mirror": mirror.bias_mirror,
    "bias_mirror_plain": mirror.bias_mirror_plain,
    "bias_nmos": cluster.from_table("bias_nmos"),
    "startup_pmos": cluster.from_table("startup_pmos"),
    "inverters": cluster.from_table("inverters"),
    "driver_mirror": mirror.driver_mirror,
    "driver_mirror_plain": mirror.driver_mirror_plain,
    "r2r_ladder": resistor_array.r2r_ladder,
    "r2r_ladder_plain": resistor_array.r2r_ladder_plain,
}
