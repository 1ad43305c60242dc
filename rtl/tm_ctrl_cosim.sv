//------------------------------------------------------------------------------
// tm_ctrl_cosim.sv  tm_ctrl with one input and one output vector
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim lists vector bits most significant first:
// [TM_MON TM_INJ TM_SHORT RST_N CLK] [EN4_N EN3 EN2 EN1 EN0]
//
// EN4 leaves inverted and the benches' bridge for it maps a low to VDD.
// d_cosim holds every output low until the simulation first runs, which is
// after ngspice has solved the operating point; a low on EN4_N is then
// SETTLE asserted, the state that RST_N low sets in the logic.
module tm_ctrl_cosim (
    input  logic [4:0] IN,
    output logic [4:0] OUT
);

    logic [4:0] en;

    tm_ctrl core (
        .CLK      (IN[0]),
        .RST_N    (IN[1]),
        .TM_SHORT (IN[2]),
        .TM_INJ   (IN[3]),
        .TM_MON   (IN[4]),
        .EN       (en)
    );

    assign OUT = {~en[4], en[3:0]};

endmodule
