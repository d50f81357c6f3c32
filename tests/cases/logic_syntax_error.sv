// Does not compile: the module is never closed
module logic_syntax_error;
  initial $display("plan seed=11 sweep=1224 random=600");
