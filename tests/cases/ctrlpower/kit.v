// Two cells in the form of the kit's models, with a flop primitive of our own
`celldefine
module INVx1_ASAP7_75t_R (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
`endcelldefine

`celldefine
module DFFHQNx1_ASAP7_75t_R (QN, D, CLK);
	output QN;
	input D, CLK;
	reg notifier;

	wire int_fwire_d, int_fwire_IQN;

	not (int_fwire_d, D);
	altos_dff (int_fwire_IQN, notifier, CLK, int_fwire_d, 1'b0);
	buf (QN, int_fwire_IQN);
endmodule
`endcelldefine

primitive altos_dff (q, v, clk, d, xcr);
	output q;
	reg q;
	input v, clk, d, xcr;

	table
		? (01) 0 ? : ? : 0;
		? (01) 1 ? : ? : 1;
		? (10) ? ? : ? : -;
		?  ?   * ? : ? : -;
		*  ?   ? ? : ? : -;
	endtable
endprimitive
