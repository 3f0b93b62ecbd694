`timescale 1ps/1ps

module trim_search #(
    parameter int VOTES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       first,
    output logic [1:0] tmode,
    output logic [4:0] trim,
    output logic       sdo,
    output logic       done
);

    // first_sample lags the channel by one cycle, so after a code change the
    // conversion before it and the one that starts with it are both skipped
    localparam int SLOTS = VOTES + 2;
    localparam int SLOT_BITS = $clog2(SLOTS);
    localparam int VOTE_BITS = $clog2(VOTES + 1);

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] SHORT = 2'b01;
    localparam logic [4:0] MIDDLE = 5'd16;

    if (VOTES < 1 || VOTES % 2 == 0) begin : votes_check
        $error("VOTES must be odd");
    end

    logic                 searching;
    logic                 start_seen;
    logic                 first_sample;
    logic [4:0]           mask;
    logic [SLOT_BITS-1:0] slot;
    logic [VOTE_BITS-1:0] votes;
    logic [3:0]           shift;

    logic                 request;
    logic                 counted;
    logic                 last_slot;
    logic [VOTE_BITS-1:0] total;
    logic [4:0]           kept;

    // votes count conversions with core N first (first = 0)
    assign request = start && !start_seen && !searching;
    assign counted = slot >= SLOT_BITS'(2);
    assign last_slot = slot == SLOT_BITS'(SLOTS - 1);
    assign total = votes + VOTE_BITS'(!first_sample);
    assign kept = total > VOTE_BITS'(VOTES / 2) ? trim : trim | mask;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching <= 1'b0;
            start_seen <= 1'b0;
            first_sample <= 1'b0;
            mask <= 5'b0;
            slot <= '0;
            votes <= '0;
            shift <= 4'b0;
            tmode <= NORMAL;
            trim <= MIDDLE;
            sdo <= 1'b0;
            done <= 1'b0;
        end else begin
            start_seen <= start;
            first_sample <= first;

            if (request) begin
                searching <= 1'b1;
                mask <= 5'b10000;
                slot <= '0;
                votes <= '0;
                shift <= 4'b0;
                tmode <= SHORT;
                trim <= 5'b01111;
                sdo <= 1'b0;
                done <= 1'b0;
            end else if (searching && !last_slot) begin
                slot <= slot + SLOT_BITS'(1);
                if (counted) begin
                    votes <= total;
                end
            end else if (searching) begin
                slot <= '0;
                votes <= '0;
                mask <= mask >> 1;
                if (mask[0]) begin
                    searching <= 1'b0;
                    tmode <= NORMAL;
                    trim <= kept;
                    sdo <= kept[4];
                    shift <= kept[3:0];
                    done <= 1'b1;
                end else begin
                    trim <= kept & ~(mask >> 1);
                end
            end else begin
                sdo <= shift[3];
                shift <= shift << 1;
            end
        end
    end

endmodule
