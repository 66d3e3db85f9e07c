/* Generated code: do not edit. */
VL_DATA(8,code_rng,0,0)
VL_DATA(8,valid,0,0)
VL_DATA(8,overload,0,0)
VL_DATA(,code,16,0)
