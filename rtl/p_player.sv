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
  reg [31:0] start  [0:0];
  integer    index;

  assign {p4, p3, p2, p1, p0} = word;

  initial begin
    $readmemh("p_sequence.mem", words);
    $readmemh("p_delay.mem", delays);
    $readmemh("p_start.mem", start);
    index = 0;
    word  = words[0];
  end

  // Edges before the start time are start-up pulses of the divider and are
  // not counted, so the measurement must drop exactly the same edges.
  always @(posedge div_out) begin
    if ($time >= start[0]) begin
      word <= #(delays[index]) words[index + 1];
      $display("player edge %0d at %0d ps", index, $time);
      index = index + 1;
    end
  end
endmodule
