//------------------------------------------------------------------------------
// tm_ctrl_cosim.sv  tm_ctrl with one input and one output vector
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim lists vector bits most significant first:
// [TM_MON TM_INJ TM_SHORT RST_N CLK] [EN4 EN3 EN2 EN1 EN0]
module tm_ctrl_cosim (
    input  logic [4:0] IN,
    output logic [4:0] OUT
);

    tm_ctrl core (
        .CLK      (IN[0]),
        .RST_N    (IN[1]),
        .TM_SHORT (IN[2]),
        .TM_INJ   (IN[3]),
        .TM_MON   (IN[4]),
        .EN       (OUT)
    );

endmodule
