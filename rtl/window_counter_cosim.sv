// window_counter for d_cosim: one packed input and one packed output, as
// vlnggen reorders ports. each vector's most significant bit is d_cosim's
// first pin: d_in [clk rst_n win spike], d_out [count7..count0 speech onset offset]
module window_counter_cosim #(
    parameter logic [3:0] N_ON  = 4'd4,
    parameter logic [3:0] N_OFF = 4'd1
) (
    input  logic [3:0]  pins_in,
    output logic [10:0] pins_out
);

    logic [7:0] count;
    logic       speech, onset, offset;

    window_counter counter (
        .clk    (pins_in[3]),
        .rst_n  (pins_in[2]),
        .win    (pins_in[1]),
        .spike  (pins_in[0]),
        .n_on   (N_ON),
        .n_off  (N_OFF),
        .count  (count),
        .speech (speech),
        .onset  (onset),
        .offset (offset)
    );

    assign pins_out = {count, speech, onset, offset};

endmodule
