// ------------------------------------------------------------------------------
// trim_map.svh  Test map with a distinct code in every bin
// ------------------------------------------------------------------------------

localparam int TRIM_GAIN_BINS  = 3;
localparam int TRIM_POINT_BINS = 2;

// Gain bounds, band span over its mid count, in 1/1024
function automatic logic [9:0] trim_gain_bound(input int index);
    case (index)
        0:       trim_gain_bound = 10'd80;
        1:       trim_gain_bound = 10'd100;
        default: trim_gain_bound = 10'd1023;
    endcase
endfunction

// Lock point bounds, 16N above the Vlo count as a share of the span, in 1/16
function automatic logic [4:0] trim_point_bound(input int index);
    case (index)
        0:       trim_point_bound = 5'd8;
        default: trim_point_bound = 5'd16;
    endcase
endfunction

// Code by lock point bin and gain bin
function automatic logic [2:0] trim_code(input logic [1:0] point_bin, input logic [2:0] gain_bin);
    case ({point_bin, gain_bin})
        {2'd0, 3'd0}: trim_code = 3'd1;
        {2'd0, 3'd1}: trim_code = 3'd2;
        {2'd0, 3'd2}: trim_code = 3'd3;
        {2'd1, 3'd0}: trim_code = 3'd5;
        {2'd1, 3'd1}: trim_code = 3'd6;
        {2'd1, 3'd2}: trim_code = 3'd7;
        default:      trim_code = 3'd0;
    endcase
endfunction
