// The CFDDA's trim and enable controller synchronises the enable and trim requests to clk and
// walks the applied trim code one LSB a clock towards the request, so the bias never steps by
// more than one LSB. The block stays powered down until the synchronised enable is seen. Ready
// rises READY_COUNT clocks after ok is seen high with the block enabled, and ok low clears it
// at once, without waiting for a clock.
// The ports come in the order that Verilator gives d_cosim (edge-sensitive inputs first), so one
// port list in the benches serves every Verilator release.
module cfdda_ctrl #(
    parameter READY_COUNT = 4
) (
    input  wire clk,
    input  wire rst_n,
    input  wire ok,
    input  wire en,
    input  wire req2,
    input  wire req1,
    input  wire req0,
    output reg  pd,
    output wire t2,
    output wire t1,
    output wire t0,
    output reg  ready
);

    localparam integer WIDTH = $clog2(READY_COUNT + 1);
    localparam integer LAST = READY_COUNT - 1;
    localparam [2:0] DEFAULT_CODE = 3'd4;

    // enable
    reg en_meta;
    reg en_sync;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            pd <= 1'b1;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            pd <= !en_sync;
        end
    end

    // trim request and code
    reg [2:0] request_meta;
    reg [2:0] request_sync;
    reg [2:0] request;
    reg [2:0] code;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= DEFAULT_CODE;
            request_sync <= DEFAULT_CODE;
            request <= DEFAULT_CODE;
            code <= DEFAULT_CODE;
        end else begin
            request_meta <= {req2, req1, req0};
            request_sync <= request_meta;
            request <= request_sync;
            if (code < request)
                code <= code + 3'd1;
            else if (code > request)
                code <= code - 3'd1;
        end
    end

    assign {t2, t1, t0} = code;

    // ready and its count
    // ok clears them asynchronously and its release is synchronised like a reset, so a glitch
    // on ok shorter than a clock still restarts the count
    wire ok_clear_n = rst_n & ok;
    reg ok_meta;
    reg ok_sync;
    reg [WIDTH-1:0] count;

    always @(posedge clk or negedge ok_clear_n) begin
        if (!ok_clear_n) begin
            ok_meta <= 1'b0;
            ok_sync <= 1'b0;
        end else begin
            ok_meta <= 1'b1;
            ok_sync <= ok_meta;
        end
    end

    // en falling clears ready on the same edge as pd rises
    always @(posedge clk or negedge ok_clear_n) begin
        if (!ok_clear_n) begin
            count <= {WIDTH{1'b0}};
            ready <= 1'b0;
        end else if (pd || !en_sync || !ok_sync) begin
            count <= {WIDTH{1'b0}};
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            ready <= count == LAST[WIDTH-1:0];
        end
    end

endmodule
