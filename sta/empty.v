// An empty design: the Resizer commands of resizer.tcl want a linked block.
module empty ();
endmodule
