kind decap
