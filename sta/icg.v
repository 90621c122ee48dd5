// One sdlclkp_1 clock gate, for reading its leakage in OpenSTA.
module icg (CLK, GATE, SCE, GCLK);
  input CLK;
  input GATE;
  input SCE;
  output GCLK;

  sky130_fd_sc_hd__sdlclkp_1 gate0 (.CLK(CLK), .GATE(GATE), .SCE(SCE), .GCLK(GCLK));
endmodule
