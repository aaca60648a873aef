// ------------------------------------------------------------------------------
// trim_map.svh  Slave bank code by band gain and lock point
// ------------------------------------------------------------------------------
// First hand-written table: code 4 in every bin.

localparam int TRIM_GAIN_BINS  = 4;
localparam int TRIM_POINT_BINS = 3;

// Gain bounds, band span over its mid count, in 1/1024
function automatic logic [9:0] trim_gain_bound(input int index);
    case (index)
        0:       trim_gain_bound = 10'd80;
        1:       trim_gain_bound = 10'd96;
        2:       trim_gain_bound = 10'd112;
        default: trim_gain_bound = 10'd1023;
    endcase
endfunction

// Lock point bounds, 16N above the Vlo count as a share of the span, in 1/16
function automatic logic [4:0] trim_point_bound(input int index);
    case (index)
        0:       trim_point_bound = 5'd6;
        1:       trim_point_bound = 5'd11;
        default: trim_point_bound = 5'd16;
    endcase
endfunction

// Code by lock point bin and gain bin
function automatic logic [2:0] trim_code(input logic [1:0] point_bin, input logic [2:0] gain_bin);
    case ({point_bin, gain_bin})
        {2'd0, 3'd0}: trim_code = 3'd4;
        {2'd0, 3'd1}: trim_code = 3'd4;
        {2'd0, 3'd2}: trim_code = 3'd4;
        {2'd0, 3'd3}: trim_code = 3'd4;
        {2'd1, 3'd0}: trim_code = 3'd4;
        {2'd1, 3'd1}: trim_code = 3'd4;
        {2'd1, 3'd2}: trim_code = 3'd4;
        {2'd1, 3'd3}: trim_code = 3'd4;
        {2'd2, 3'd0}: trim_code = 3'd4;
        {2'd2, 3'd1}: trim_code = 3'd4;
        {2'd2, 3'd2}: trim_code = 3'd4;
        {2'd2, 3'd3}: trim_code = 3'd4;
        default:      trim_code = 3'd4;
    endcase
endfunction
