# Test datasheet

## Results

<!-- results begin -->
<!-- results end -->

## Gains

<!-- modes begin -->
old modes table
<!-- modes end -->

## Area
