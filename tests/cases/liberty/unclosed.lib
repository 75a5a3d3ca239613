library (broken) {
    cell ("open_inv") {
        pin ("Y") {
