/* Liberty text with a cell name that is never closed */
library ("text") {
    cell ("a) {
    }
}
