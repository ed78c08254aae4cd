// ------------------------------------------------------------------------------
// p_player.sv : divider bench player of a recorded p sequence
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module p_player (div_out, p4, p3, p2, p1, p0);
  input  div_out;
  output p4, p3, p2, p1, p0;

  reg [4:0]  word;
  reg [4:0]  words  [0:4095];
  reg [31:0] delays [0:4095];
  integer    index;

  assign {p4, p3, p2, p1, p0} = word;

  initial begin
    $readmemh("p_sequence.mem", words);
    $readmemh("p_delay.mem", delays);
    index = 0;
    word  = words[0];
  end

  // next word after each rising edge, delay in ps from the delay table
  always @(posedge div_out) begin
    word  <= #(delays[index]) words[index + 1];
    index  = index + 1;
  end
endmodule
