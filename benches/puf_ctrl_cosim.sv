// Controller with its pins packed into vectors for d_cosim.
`timescale 1ns / 1ps

// The Icarus shim passes 32 bits a port at most, so the outputs take three ports.
module puf_ctrl_cosim (
  input  wire [29:0] pins_in,    // CLK RST_N EN RD ADDR[3:0] SKEW[1:0] ENROL KEYRD LOCK MASK_IN[15:0] SA
  output wire [31:0] pins_out,   // NORM SKP SKN WL[15:0] WLR WLX CODE[4:0] CAL END LCLK DOUT DVALID CAL_DONE
  output wire [16:0] mask_out,   // MASK[15:0] ENROL_DONE
  output wire [18:0] key_out     // KEY[15:0] KEY_VALID REFUSED CAL_FAIL
);

  puf_ctrl ctrl (
    .CLK        (pins_in[29]),
    .RST_N      (pins_in[28]),
    .EN         (pins_in[27]),
    .RD         (pins_in[26]),
    .ADDR       (pins_in[25:22]),
    .SKEW       (pins_in[21:20]),
    .ENROL      (pins_in[19]),
    .KEYRD      (pins_in[18]),
    .LOCK       (pins_in[17]),
    .MASK_IN    (pins_in[16:1]),
    .SA         (pins_in[0]),
    .NORM       (pins_out[31]),
    .SKP        (pins_out[30]),
    .SKN        (pins_out[29]),
    .WL         (pins_out[28:13]),
    .WLR        (pins_out[12]),
    .WLX        (pins_out[11]),
    .CODE       (pins_out[10:6]),
    .CAL        (pins_out[5]),
    .END        (pins_out[4]),
    .LCLK       (pins_out[3]),
    .DOUT       (pins_out[2]),
    .DVALID     (pins_out[1]),
    .CAL_DONE   (pins_out[0]),
    .TRIM       (),
    .MASK       (mask_out[16:1]),
    .ENROL_DONE (mask_out[0]),
    .KEY        (key_out[18:3]),
    .KEY_VALID  (key_out[2]),
    .REFUSED    (key_out[1]),
    .CAL_FAIL   (key_out[0])
  );

endmodule
