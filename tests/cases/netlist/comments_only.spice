* nothing but comments

$ and an inline one
