// Four cells in the form of the kit's models, with flop and latch primitives of our own
`celldefine
module INVx1_ASAP7_75t_R (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
`endcelldefine

`celldefine
module TIELOx1_ASAP7_75t_R (L);
	output L;

	buf (L, 1'b0);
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

`celldefine
module ICGx1_ASAP7_75t_R (GCLK, ENA, SE, CLK);
	output GCLK;
	input ENA, SE, CLK;
	reg notifier;

	wire int_fwire_clk, int_fwire_IQ, int_fwire_test;

	not (int_fwire_clk, CLK);
	or (int_fwire_test, ENA, SE);
	altos_latch (int_fwire_IQ, notifier, int_fwire_clk, int_fwire_test);
	and (GCLK, CLK, int_fwire_IQ);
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

primitive altos_latch (q, v, clk, d);
	output q;
	reg q;
	input v, clk, d;

	table
		? 1 0 : ? : 0;
		? 1 1 : ? : 1;
		? 0 ? : ? : -;
		* ? ? : ? : -;
	endtable
endprimitive
