// speech flags from the spike count of each window
module window_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       win,
    input  logic       spike,
    input  logic [3:0] n_on,
    input  logic [3:0] n_off,
    output logic [7:0] count,
    output logic       speech,
    output logic       onset,
    output logic       offset
);

    // reset: asserted at once, released on a clock edge
    logic rst_meta_n, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
        else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

    // synchronisers and rising-edge detectors. they reset to ones, so that an
    // input already high at release (risen under reset) is no edge
    logic [2:0] spike_sync, win_sync;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            spike_sync <= 3'b111;
            win_sync   <= 3'b111;
        end else begin
            spike_sync <= {spike_sync[1:0], spike};
            win_sync   <= {win_sync[1:0], win};
        end

    logic spike_edge, win_edge;
    assign spike_edge = spike_sync[1] & ~spike_sync[2];
    assign win_edge   = win_sync[1] & ~win_sync[2];

    // running tally; a spike seen on the closing edge belongs to the closing window
    logic [7:0] tally, total;
    assign total = (spike_edge && tally != 8'hff) ? tally + 8'd1 : tally;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            tally  <= '0;
            count  <= '0;
            speech <= 1'b0;
            onset  <= 1'b0;
            offset <= 1'b0;
        end else if (win_edge) begin
            tally  <= '0;
            count  <= total;
            onset  <= !speech && total >= {4'd0, n_on};
            offset <= speech && total <= {4'd0, n_off};
            if (!speech && total >= {4'd0, n_on})
                speech <= 1'b1;
            else if (speech && total <= {4'd0, n_off})
                speech <= 1'b0;
        end else begin
            tally <= total;
        end

endmodule
