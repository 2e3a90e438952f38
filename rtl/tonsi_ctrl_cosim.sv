// Controller behind one input and one output vector, as ngspice's d_cosim wants.
module tonsi_ctrl_cosim (
  input  logic [4:0]  inputs,   // clk pd mode start cmp, first one on top
  output logic [22:0] outputs   // enables, done, data LSB first, first one on top
);

  logic [7:0] data;

  tonsi_ctrl controller (
    .clk    (inputs[4]),
    .pd     (inputs[3]),
    .mode   (inputs[2]),
    .start  (inputs[1]),
    .cmp    (inputs[0]),
    .gaf_en (outputs[22]),
    .gas_en (outputs[21]),
    .gbf_en (outputs[20]),
    .gbs_en (outputs[19]),
    .gpf_en (outputs[18]),
    .gps_en (outputs[17]),
    .sa_en  (outputs[16]),
    .sk_en  (outputs[15]),
    .sb_en  (outputs[14]),
    .sp_en  (outputs[13]),
    .si_en  (outputs[12]),
    .sr_en  (outputs[11]),
    .sc_en  (outputs[10]),
    .st_en  (outputs[9]),
    .data   (data),
    .done   (outputs[8])
  );

  assign outputs[7:0] = {data[0], data[1], data[2], data[3], data[4], data[5], data[6], data[7]};

endmodule
