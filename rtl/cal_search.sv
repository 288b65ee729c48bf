`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal_done,
    output logic       cal_en,
    output logic       cal_reset,
    output logic       cal_charge,
    output logic       cal_strobe
);

    logic [1:0] phase;
    logic [4:0] trial;
    logic       started;
    logic [1:0] reset_stages;
    logic       search_rst_n;

    assign cal_en = ~cal_done;

    // rst_n is released asynchronously to clk, so it resets only these two
    // flops and the rest leave reset together on a rising edge of clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stages <= 2'b00;
        else
            reset_stages <= {reset_stages[0], 1'b1};
    end

    assign search_rst_n = reset_stages[1];

    // one trial is four periods:
    //   phase 0  trial bit already set in trim, cal_reset falls at the falling edge
    //   phase 1  cal_charge high for exactly this period
    //   phase 2  cal_strobe rises at the falling edge
    //   phase 3  cal_strobe falls and cal_reset rises at the falling edge
    // the rising edge that ends phase 3 keeps or clears the trial bit from cmp,
    // which the comparator's sr latch holds, and sets the next trial bit
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            trim       <= 5'b10000;
            trial      <= 5'b10000;
            phase      <= 2'd3;
            started    <= 1'b0;
            cal_done   <= 1'b0;
            cal_charge <= 1'b0;
        end else if (!cal_done) begin
            phase      <= phase + 2'd1;
            cal_charge <= (phase == 2'd0);
            if (phase == 2'd3) begin
                started <= 1'b1;
                if (started) begin
                    trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0])
                        cal_done <= 1'b1;
                end
            end
        end
    end

    // cal_reset is released half a period before the charge window so the
    // reset switch never shunts charging current
    always_ff @(negedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            cal_strobe <= 1'b0;
            cal_reset  <= 1'b1;
        end else begin
            cal_strobe <= !cal_done && phase == 2'd2;
            cal_reset  <= cal_done || phase == 2'd3;
        end
    end

endmodule
