module bedro_ready (
    input  logic en,
    input  logic q,
    input  logic rst_n,
    output logic ready,
    output logic clk,
    output logic run
);

    // reset release synchroniser
    logic [1:0] sync;
    always_ff @(posedge q or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    // four counted edges, ready on the last
    logic [1:0] count;
    always_ff @(posedge q or negedge rst_n)
        if (!rst_n) begin
            count <= 2'd0;
            ready <= 1'b0;
        end else if (sync[1] && !ready) begin
            if (count == 2'd3)
                ready <= 1'b1;
            else
                count <= count + 2'd1;
        end

    // en synchroniser on the falling edge of q
    logic en_sampled, en_synced;
    always_ff @(negedge q or negedge rst_n)
        if (!rst_n) begin
            en_sampled <= 1'b0;
            en_synced <= 1'b0;
        end else begin
            en_sampled <= en;
            en_synced <= en_sampled;
        end

    // clock gate, its latch open while q is low so that clk passes whole high phases. The
    // synchronised en changes just after q falls, half a period before the latch closes.
    logic gate;
    always_latch
        if (!rst_n)
            gate = 1'b0;
        else if (!q)
            gate = ready & en_synced;

    assign clk = q & gate;

    // en starts the reference and the latch at once, since q cannot toggle before they run. An open
    // gate holds them on after en falls until the gate closes, on the second falling edge of q.
    assign run = en | gate;

endmodule
