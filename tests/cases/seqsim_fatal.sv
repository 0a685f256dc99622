module citra_seq_tb;
  initial $fatal(1, "time limit reached");
endmodule
