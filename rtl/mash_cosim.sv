// ------------------------------------------------------------------------------
// mash_cosim.sv : mash111 top level for ngspice d_cosim
// ------------------------------------------------------------------------------

// The Icarus shim advances in steps of the simulation precision, so keep
// it at 1 ps to avoid quantising the output edges.
`timescale 1ps / 1ps

module mash_cosim #(
    parameter int NINT = 8,
    parameter int FRAC = 0
) (
    input  logic       div_out,
    input  logic       rst_n,
    output logic [4:0] p
);

    logic [4:0] p_core;

    mash111 core (
        .div_out (div_out),
        .rst_n   (rst_n),
        .enable  (1'b1),
        .nint    (5'(NINT)),
        .frac    (20'(FRAC)),
        .p       (p_core)
    );

    // The output flop is x until the first div_out edge. Drive Nint until
    // then so the DAC bridges never see the unknown state.
    always_comb begin
        if ($isunknown(p_core)) p = 5'(NINT);
        else                    p = p_core;
    end

endmodule
