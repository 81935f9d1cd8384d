module logic_fatal;
  initial $fatal(1, "stopped before the closing line");
endmodule
