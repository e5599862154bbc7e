* extracted main array
