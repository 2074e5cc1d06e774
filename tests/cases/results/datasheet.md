# Test datasheet

## Results

<!-- results begin -->
<!-- results end -->

## Area
