/* Generated code: do not edit. */
VL_DATA(8,clk,0,0)
VL_DATA(8,rst_q_n,0,0)
VL_DATA(8,dis,0,0)
VL_DATA(8,rng,0,0)
VL_DATA(8,k,4,0)
