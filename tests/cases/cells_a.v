module cell_a (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;
	ihp_dff (Q, notifier, delayed_CLK, delayed_D);
	specify
		(posedge CLK => (Q +: D)) = (0.1, 0.1);
		$setuphold (posedge CLK, D, 0, 0, notifier, , , delayed_CLK, delayed_D);
	endspecify
endmodule
