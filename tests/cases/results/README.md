# Rombo

text

<!-- results: made by `make results` from the sign-off run; edit rombo/results.py, not this block -->
old
<!-- end of results -->

more
