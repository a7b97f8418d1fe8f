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

    // clock gate, its latch open while q is low so that clk passes whole high phases
    logic gate;
    always_latch
        if (!rst_n)
            gate = 1'b0;
        else if (!q)
            gate = ready & en;

    assign clk = q & gate;

    // en low closes the gate while q is low, and a gate already open holds the reference and the
    // latch on to the end of its clk high phase
    assign run = en | gate;

endmodule
