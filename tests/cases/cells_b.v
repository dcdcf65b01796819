module cell_b (Y, A);
	output Y;
	input A;
	specify
		(A => Y) = (0.1, 0.1);
endmodule
